Verilog-A model of the pixel
============================

models/pixel.va is a behavioural view of the pixel for system simulations. It
keeps the pixel's ports in
the same order and models the follower as a tanh transconductor whose tail
current is the pnp's emitter current. Its parameters are fitted to the
extracted column at tt with a background of 2 nA a pixel, and within that
point it reproduces the column's output to 0.04 % of the span. Away from that
point it is far less accurate, as described below.

Equations
---------

The stand-in source pulls the base current out of PH, which the model holds
near vbase through rsense. UT is kT/q at the simulator temperature ($vt). The
tail current and the pair's effective κ are::

   I_B    = max(vbase − V(PH, VSS), 0) / rsense
   I_tail = (β + 1) · I_B
   IC     = I_tail / (2 · ispec)
   κ_eff  = 2κ / (1 + √(1 + 4 · IC))

κ_eff is κ in weak inversion, and the transconductance I_tail·κ_eff/(2UT) goes
over to a square-root law as the tail current passes ispec, so bright pixels
weigh less in mean mode, as they do on the extracted column. The pair splits the tail
current, and the mirror copies the tap side to OUT with a gain that rises with
its own source-drain voltage::

   s          = tanh(κ_eff · (V(tap) − V(OUT) − voffset) / (2 · UT))
   I_tap      = I_tail · (1 + s) / 2
   I_feedback = I_tail · (1 − s) / 2
   I_OUT      = I_tap · (1 + V(VDD, OUT) / vearly) − I_feedback

I_OUT flows from VDD into OUT, so a tap above OUT pulls OUT up. Without the
mirror term I_OUT is I_tail·tanh(κ_eff(V(tap) − V(OUT) − voffset)/(2UT)).
The mirror term and voffset make up the follower's systematic offset, which
puts OUT above the weighted taps. The mirror's share is larger in median mode
than in mean mode, because there only the few pixels near OUT are in their
linear range to take up the extra current, and it grows with the supply. The
tail current flows from VDD to VSS, so the supply current is (β + 1) times the
sum of the stand-in currents. The ladder halves are two
resistors of rsegment/2, from LO to the tap and from the tap to HI.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Model
   * - LO
     - inout
     - ladder end toward V0, rsegment/2 to the tap
   * - HI
     - inout
     - ladder end toward VN, rsegment/2 to the tap
   * - OUT
     - inout
     - follower output and minus input
   * - PH
     - input
     - held at vbase through rsense; the current pulled out of it is the base current
   * - VDD
     - supply
     - sources the tail current and I_OUT
   * - VSS
     - supply
     - sinks the tail current

Parameters
----------

The fitted values are in models/pixel_params.spice, which
studies/model_fit/fit.py writes. κ, ispec, voffset and vearly are searched
for the least of the two sweeps' greatest errors of OUT. β and rsegment are
scaled so that the model draws the extracted column's supply and ladder
currents. vbase and rsense keep their defaults in models/pixel.va.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - From
     - Meaning
   * - kappa
     - 0.5752
     - fit
     - κ of the pair in weak inversion
   * - beta
     - 13.68
     - supply current
     - current gain of the pnp
   * - voffset
     - −0.807 mV
     - fit
     - input offset of the pair
   * - ispec
     - 1.027 µA
     - fit
     - specific current of a pair transistor
   * - vearly
     - 39.33 V
     - fit
     - Early voltage of the mirror's gain error
   * - rsegment
     - 1592.2 Ω
     - ladder current
     - one ladder segment, two halves
   * - vbase
     - 1.0 V
     - default
     - rest voltage of PH
   * - rsense
     - 1 kΩ
     - default
     - sense resistance at PH

Model column
------------

models/column_model.spice holds the subcircuit column_model with the column's
ports (V0, VN, OUT, PH0 to PH31, VDD and VSS) and 32 model pixels chained from
V0 to VN as the column's pixels are. It includes models/pixel_params.spice
from its own folder and passes the parameters to the model card pixel_fitted.

ngspice must load build/pixel.osdi before it reads the netlist. ``make model``
compiles it with OpenVAF, and ``make build`` depends on it. signoff loads it
for every simulation from ``osdi`` under ``[spice]`` in signoff/column.toml.
For runs by hand, put ``osdi build/pixel.osdi`` in the .spiceinit of the run's
folder, with the path made absolute.

Testbench
---------

tb/model.sp instantiates the extracted column as xdut and the model column as
xmodel on the same ladder sources and the same supply, and feeds each PH pin of
both from its own source with the stimulus of tb/track.sp. It sweeps the
stimulus centre from −11.2 to +11.2 pixels at a 100 mV span and at a 1.6 V span
and prints the greatest difference of OUT between the two columns over each
sweep, in percent of the span. The deck includes models/column_model.spice
through $ROOT, which signoff replaces with the project's root, so it is run
with ``signoff sim signoff/column.toml model`` rather than by plain ngspice.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - Meaning
   * - model.mean_error_pct
     - model_mean_error
     - at most 1 % at tt
     - greatest difference of OUT, 100 mV span
   * - model.median_error_pct
     - model_median_error
     - at most 1 % at tt
     - greatest difference of OUT, 1.6 V span

``python3 tests/model_error_test.py`` checks the measurement with ideal
stand-in columns (tests/cases/model_*.sp): a known offset against a hand
figure, the greatest difference at the first and at the last point of the
sweep, a figure just over and just under the rows' limit, and a missing or
garbled figure.

Where the model holds
---------------------

The table gives the greatest error of OUT in percent of the span at every
corner of the specification and at three background photocurrents. It was
printed on the column of the pixel assembled from the library cells (commit
45d0852) with the fitted parameters above by::

   signoff sim signoff/column.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot \
       --at photocurrent=1e-9,2e-9,4e-9 --samples 0 -j 6 --out build/model_corners

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean mode, 1 nA
     - Mean mode, 2 nA
     - Mean mode, 4 nA
     - Median mode, 1 nA
     - Median mode, 2 nA
     - Median mode, 4 nA
   * - tt
     - 1.39
     - 0.04
     - 1.74
     - 0.26
     - 0.04
     - 0.27
   * - ss_cold
     - 2.39
     - 2.20
     - 1.66
     - 0.52
     - 0.47
     - 0.43
   * - ss_hot
     - 1.41
     - 1.73
     - 3.51
     - 0.34
     - 0.48
     - 1.14
   * - ff_cold
     - 1.64
     - 1.79
     - 1.66
     - 0.27
     - 0.24
     - 0.27
   * - ff_hot
     - 0.62
     - 1.70
     - 3.36
     - 0.11
     - 0.33
     - 0.74

The model meets 1 % in mean mode only at its own fitting point (tt, 2 nA) and
at ff_hot with 1 nA. In median mode it stays within 0.52 % except at 4 nA at
ss_hot (1.14 %) and ff_hot (0.74 %). The pixel drawn before the library cells,
fitted the same way, gave the same table within 0.05 % of the span.

Limits of the model
-------------------

The model cannot be trusted in mean mode away from tt and 2 nA. Its κ, β,
ispec, voffset and vearly are constants fitted at one light level and one
corner, and only UT follows the temperature. The extracted column's mean-mode
slope falls from 0.532 at 1 nA to 0.456 at 4 nA at tt, and its intercept from
1.28 to 0.92 pixels (``signoff sim signoff/column.toml track --corner tt --at
photocurrent=1e-9,2e-9,4e-9 --samples 0``), which the model does not follow.
A model for another light level or corner must be refitted there, and the
rows hold it to tt at 2 nA only.

The model has no headroom limits. OUT follows the taps wherever they are,
whereas on the extracted column the mirror and the pair leave saturation near
the supplies. The model holds no charge, so it gives DC results only and
nothing on settling. It has no mismatch and no noise.

PH rests near 1.0 V, whereas the extracted pnp's base moves with OUT (from
about 0.7 to 1.45 V over the median sweep at tt). A PH that carries no current
gives its pixel no tail current, and a column whose PH pins are all open leaves
OUT undriven, so every pixel needs its stand-in current.

The ladder halves are plain resistors without a temperature coefficient or a
corner. The taps depend only on their ratios, so OUT is unaffected, but the
ladder current is right at tt only.

The parameters belong to the column of the pixel assembled from the library
cells (layout of commit 66ef20c). After every change of the extracted column
the fit must be rerun as the Model fit study describes.
