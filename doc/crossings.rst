Corner crossings of the track testbench
=======================================

The specification holds the track figures of the column at five corners (tt,
ss_cold, ss_hot, ff_cold and ff_hot, all at 2 nA a pixel), which are the ends
of the operating range that the sizing study and the design review found for
each row. The crossing run checks that choice on the extracted column. It runs
the track testbench once at every combination of process (tt, ss, ff, sf, fs),
supply (4.5 and 5.5 V), temperature (−40, 27 and 85 °C) and passives (low and
high) that the five corners leave out, with the background photocurrent at
2 nA. Four of the 60 combinations are specification corners (ss_cold, ss_hot,
ff_cold and ff_hot), so 56 crossings are run. The tt corner sits at 5.0 V with
typical passives and is not on the grid.

Configuration
-------------

signoff sim runs only the corners of a configuration, so the crossings are
[[corner]] entries of a configuration of their own, signoff/crossings.toml. It
holds kind and kit, the corners, and the same [library], [[cell]] and track
[[bench]] entries as the column configuration. It does not include the locked
limits file and has no [[spec]] rows, so signoff sim prints the figures and
judges nothing. Every crossing is named process, supply, temperature and
passives (ss_4v5_m40_high), carries photocurrent = 2e-9 and sets res and cap
both low or both high.

signoff validate accepts a configuration without the limits include, but it
requires a typical corner with process tt and typical passives, beside two
different extremes of process. A tt crossing with low or high passives does
not count as typical, and a configuration of crossings alone is refused with
"the [[corner]] entries need a typical corner and two different extremes of
process". The configuration therefore also carries the specification's tt
corner (tt, 5.0 V, 27 °C, typical passives). Its figures equal those of the
column configuration at tt, and it is not counted as a crossing. The crossings
were run with signoff sim on this configuration, and no --at route was needed.

The configuration is written and the runs are driven by
studies/crossings/crossings.py. The figures below come from a clean export of
commit 8789638 with the script and configuration added, run from its root::

   make build
   signoff extract signoff/column.toml column
   python3 studies/crossings/crossings.py --write-config
   python3 studies/crossings/crossings.py

The last command runs ``signoff sim signoff/crossings.toml track --samples 0 -j 4``
on the extracted column, keeps its output in build/crossings/sim.log and
prints the table. No mismatch samples were drawn. The same figures were
obtained at commit fc9ed4f, whose extracted column has the same devices and
connections.

Specification corners
---------------------

For comparison, the five corners of the column configuration on the same
extracted column, from ``signoff sim signoff/column.toml track --samples 0 -j 4``
at commit 8789638:

=========  ==========  ============  ==================
Corner     mean_slope  median_slope  mean_deviation_pct
=========  ==========  ============  ==================
tt         0.5025      0.8192        0.084
ss_cold    0.5458      0.8387        0.050
ss_hot     0.4550      0.7963        0.128
ff_cold    0.5467      0.8343        0.051
ff_hot     0.4771      0.8023        0.087
=========  ==========  ============  ==================

Results
-------

The rows are mean_slope from 0.45 to 0.55, median_slope at least 0.7 and
mean_deviation_pct at most 2.

=======  ==========  ==========  ========  ==========  ============  ==================  ==============
Process  Supply (V)  Temp. (°C)  Passives  mean_slope  median_slope  mean_deviation_pct  Meets the rows
=======  ==========  ==========  ========  ==========  ============  ==================  ==============
tt       4.5         -40         low       0.5410      0.8335        0.050               yes
tt       4.5         -40         high      0.5465      0.8363        0.050               yes
tt       4.5         27          low       0.5024      0.8194        0.070               yes
tt       4.5         27          high      0.5072      0.8219        0.067               yes
tt       4.5         85          low       0.4691      0.8011        0.097               yes
tt       4.5         85          high      0.4729      0.8033        0.095               yes
tt       5.5         -40         low       0.5346      0.8301        0.120               yes
tt       5.5         -40         high      0.5401      0.8330        0.120               yes
tt       5.5         27          low       0.4977      0.8163        0.101               yes
tt       5.5         27          high      0.5024      0.8188        0.098               yes
tt       5.5         85          low       0.4654      0.7982        0.117               yes
tt       5.5         85          high      0.4692      0.8004        0.115               yes
ss       4.5         -40         low       0.5393      0.8356        0.050               yes
ss       4.5         27          low       0.4956      0.8198        0.079               yes
ss       4.5         27          high      0.5011      0.8227        0.075               yes
ss       4.5         85          low       0.4585      0.7991        0.109               yes
ss       4.5         85          high      0.4629      0.8017        0.106               yes
ss       5.5         -40         low       0.5331      0.8322        0.115               yes
ss       5.5         -40         high      0.5395      0.8354        0.115               yes
ss       5.5         27          low       0.4910      0.8168        0.108               yes
ss       5.5         27          high      0.4965      0.8197        0.104               yes
ss       5.5         85          high      0.4594      0.7989        0.125               yes
ff       4.5         -40         low       0.5418      0.8318        0.051               yes
ff       4.5         27          low       0.5073      0.8189        0.064               yes
ff       4.5         27          high      0.5115      0.8211        0.061               yes
ff       4.5         85          high      0.4806      0.8042        0.085               yes
ff       5.5         -40         low       0.5353      0.8283        0.125               yes
ff       5.5         -40         high      0.5402      0.8309        0.126               yes
ff       5.5         27          low       0.5024      0.8157        0.098               yes
ff       5.5         27          high      0.5066      0.8179        0.099               yes
ff       5.5         85          low       0.4733      0.7993        0.108               yes
ff       5.5         85          high      0.4767      0.8013        0.106               yes
sf       4.5         -40         low       0.5428      0.8283        0.040               yes
sf       4.5         -40         high      0.5461      0.8300        0.040               yes
sf       4.5         27          low       0.5171      0.8176        0.043               yes
sf       4.5         27          high      0.5200      0.8192        0.043               yes
sf       4.5         85          low       0.4943      0.8044        0.060               yes
sf       4.5         85          high      0.4967      0.8057        0.059               yes
sf       5.5         -40         low       0.5365      0.8250        0.130               yes
sf       5.5         -40         high      0.5398      0.8268        0.129               yes
sf       5.5         27          low       0.5121      0.8145        0.094               yes
sf       5.5         27          high      0.5149      0.8161        0.094               yes
sf       5.5         85          low       0.4902      0.8014        0.083               yes
sf       5.5         85          high      0.4925      0.8028        0.083               yes
fs       4.5         -40         low       0.5354      0.8379        0.063               yes
fs       4.5         -40         high      0.5434      0.8417        0.063               yes
fs       4.5         27          low       0.4845      0.8196        0.096               yes
fs       4.5         27          high      0.4913      0.8230        0.092               yes
fs       4.5         85          low       0.4423      0.7949        0.129               no, mean_slope
fs       4.5         85          high      0.4477      0.7982        0.126               no, mean_slope
fs       5.5         -40         low       0.5292      0.8345        0.121               yes
fs       5.5         -40         high      0.5371      0.8383        0.122               yes
fs       5.5         27          low       0.4801      0.8165        0.124               yes
fs       5.5         27          high      0.4868      0.8200        0.120               yes
fs       5.5         85          low       0.4390      0.7921        0.147               no, mean_slope
fs       5.5         85          high      0.4444      0.7953        0.144               no, mean_slope
=======  ==========  ==========  ========  ==========  ============  ==================  ==============

Every crossing of tt, ss and ff meets every row, and the five corners hold the
ends of that range. The lowest mean-mode slope among these crossings is 0.4585
(ss, 4.5 V, 85 °C, low), above ss_hot at 0.4550, and the highest is 0.5465
(tt, 4.5 V, −40 °C, high), just below ff_cold at 0.5467. The median-mode slope
is at least 0.792 and the mean-mode deviation at most 0.147 % at every
crossing, so those two rows keep a wide margin everywhere.

The fs crossings at 85 °C give the lowest mean-mode slopes of the grid. Note
that at the same process, supply and temperature, high passives give a
mean-mode slope 0.002 to 0.008 above low passives. The ladder is driven by
ideal sources and its taps are unloaded, so the resistor corner does not move
the taps, and the path by which the passives corner reaches the followers was
not traced.

Crossings that miss a row
-------------------------

Four crossings miss the mean_slope row, all at process fs and 85 °C:

- fs_4v5_85_low (fs, 4.5 V, 85 °C, low passives), mean_slope 0.4423
- fs_4v5_85_high (fs, 4.5 V, 85 °C, high passives), mean_slope 0.4477
- fs_5v5_85_low (fs, 5.5 V, 85 °C, low passives), mean_slope 0.4390
- fs_5v5_85_high (fs, 5.5 V, 85 °C, high passives), mean_slope 0.4444

The rated process range of the specification is tt, ss and ff, and every
crossing inside it meets every row. The fs figures (0.439 to 0.448 at 85 °C)
are measured results outside the rated range, kept here as such. No limit was
changed and no corner was added. The row project:study:crossings stays in
signoff/pending until the datasheet states the rated range together with this
result.

Not run
-------

The crossings were run on the extracted column at 2 nA only. They include no
mismatch samples, no schematic runs, no other light level and no supply of
5.0 V away from tt.
