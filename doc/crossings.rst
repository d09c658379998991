Corner crossings of the track testbench
=======================================

The specification holds the track figures of the column at five corners (tt,
ss_cold, ss_hot, ff_cold and ff_hot, all at 2 nA a pixel), which are the ends
of the operating range for each row. The crossing run holds that choice to the
extracted column. It runs the track testbench once at every combination of
process (tt, ss, ff, sf, fs), supply (4.5 and 5.5 V), temperature (−40, 27 and
85 °C) and passives (low and high) that the five corners leave out, with the
background photocurrent at 2 nA. Four of the 60 combinations are
specification corners (ss_cold, ss_hot, ff_cold and ff_hot), so 56 crossings
are run. The tt corner sits at 5.0 V with typical passives and is not on the
grid. The run is outside CI.

Configuration
-------------

signoff sim runs only the corners of a configuration, so the crossings are
[[corner]] entries of a configuration of their own, signoff/crossings.toml. It
holds kind and kit, the corners, and the same [library], [[cell]] and track
[[bench]] entries as the column configuration. It does not include the locked
limits file and has no [[spec]] rows, so signoff sim prints the figures and
judges nothing. Every crossing is named by process, supply, temperature and
passives (ss_4v5_m40_high), carries photocurrent = 2e-9 and sets res and cap
both low or both high.

signoff validate accepts a configuration without the limits include, but it
requires a typical corner with process tt and typical passives, beside two
different extremes of process. A tt crossing with low or high passives does
not count as typical, and a configuration of crossings alone is refused with
"the [[corner]] entries need a typical corner and two different extremes of
process". The configuration therefore also carries the specification's tt
corner (tt, 5.0 V, 27 °C, typical passives), which is not counted as a
crossing.

studies/crossings/crossings.py writes the configuration, drives the run and
prints the table. The figures below were made in a clean export of commit
66ef20c, run from its root::

   make build
   signoff extract signoff/column.toml column
   python3 studies/crossings/crossings.py --write-config
   python3 studies/crossings/crossings.py --jobs 6

The last command runs ``signoff sim signoff/crossings.toml track --samples 0
-j 6`` on the extracted column and keeps its output in build/crossings/sim.log.
No mismatch samples were drawn.

Specification corners
---------------------

The five corners of the column configuration on the same extracted column, from
``signoff run signoff/column.toml`` at commit 66ef20c, are given for
comparison. The tt corner of signoff/crossings.toml gave the same figures.

=========  ==========  ============  ==================
Corner     mean_slope  median_slope  mean_deviation_pct
=========  ==========  ============  ==================
tt         0.5026      0.8194        0.083
ss_cold    0.5459      0.8389        0.050
ss_hot     0.4551      0.7965        0.127
ff_cold    0.5468      0.8344        0.050
ff_hot     0.4772      0.8024        0.087
=========  ==========  ============  ==================

Results
-------

The rows are mean_slope from 0.45 to 0.55, median_slope at least 0.7 and
mean_deviation_pct at most 2.

=======  ==========  ==========  ========  ==========  ============  ==================  ==============
Process  Supply (V)  Temp. (°C)  Passives  mean_slope  median_slope  mean_deviation_pct  Meets the rows
=======  ==========  ==========  ========  ==========  ============  ==================  ==============
tt       4.5         -40         low       0.5411      0.8337        0.049               yes
tt       4.5         -40         high      0.5466      0.8365        0.049               yes
tt       4.5         27          low       0.5025      0.8196        0.070               yes
tt       4.5         27          high      0.5072      0.8221        0.066               yes
tt       4.5         85          low       0.4692      0.8012        0.097               yes
tt       4.5         85          high      0.4730      0.8035        0.094               yes
tt       5.5         -40         low       0.5347      0.8303        0.118               yes
tt       5.5         -40         high      0.5402      0.8331        0.119               yes
tt       5.5         27          low       0.4978      0.8165        0.100               yes
tt       5.5         27          high      0.5025      0.8190        0.096               yes
tt       5.5         85          low       0.4655      0.7984        0.116               yes
tt       5.5         85          high      0.4693      0.8006        0.114               yes
ss       4.5         -40         low       0.5394      0.8357        0.050               yes
ss       4.5         27          low       0.4957      0.8200        0.078               yes
ss       4.5         27          high      0.5012      0.8229        0.074               yes
ss       4.5         85          low       0.4586      0.7993        0.108               yes
ss       4.5         85          high      0.4630      0.8019        0.106               yes
ss       5.5         -40         low       0.5332      0.8324        0.113               yes
ss       5.5         -40         high      0.5396      0.8356        0.114               yes
ss       5.5         27          low       0.4912      0.8170        0.107               yes
ss       5.5         27          high      0.4967      0.8199        0.103               yes
ss       5.5         85          high      0.4596      0.7991        0.125               yes
ff       4.5         -40         low       0.5419      0.8319        0.050               yes
ff       4.5         27          low       0.5074      0.8190        0.063               yes
ff       4.5         27          high      0.5116      0.8213        0.060               yes
ff       4.5         85          high      0.4807      0.8044        0.085               yes
ff       5.5         -40         low       0.5354      0.8285        0.123               yes
ff       5.5         -40         high      0.5403      0.8311        0.124               yes
ff       5.5         27          low       0.5026      0.8158        0.097               yes
ff       5.5         27          high      0.5067      0.8181        0.097               yes
ff       5.5         85          low       0.4734      0.7995        0.107               yes
ff       5.5         85          high      0.4768      0.8014        0.105               yes
sf       4.5         -40         low       0.5429      0.8284        0.040               yes
sf       4.5         -40         high      0.5462      0.8302        0.039               yes
sf       4.5         27          low       0.5172      0.8178        0.043               yes
sf       4.5         27          high      0.5200      0.8194        0.043               yes
sf       4.5         85          low       0.4944      0.8045        0.060               yes
sf       4.5         85          high      0.4968      0.8059        0.058               yes
sf       5.5         -40         low       0.5365      0.8251        0.128               yes
sf       5.5         -40         high      0.5398      0.8270        0.127               yes
sf       5.5         27          low       0.5122      0.8146        0.093               yes
sf       5.5         27          high      0.5150      0.8163        0.093               yes
sf       5.5         85          low       0.4903      0.8015        0.082               yes
sf       5.5         85          high      0.4926      0.8029        0.082               yes
fs       4.5         -40         low       0.5355      0.8381        0.062               yes
fs       4.5         -40         high      0.5435      0.8418        0.062               yes
fs       4.5         27          low       0.4846      0.8197        0.096               yes
fs       4.5         27          high      0.4914      0.8232        0.092               yes
fs       4.5         85          low       0.4424      0.7951        0.128               no, mean_slope
fs       4.5         85          high      0.4478      0.7983        0.126               no, mean_slope
fs       5.5         -40         low       0.5294      0.8347        0.119               yes
fs       5.5         -40         high      0.5373      0.8385        0.120               yes
fs       5.5         27          low       0.4803      0.8167        0.123               yes
fs       5.5         27          high      0.4870      0.8202        0.119               yes
fs       5.5         85          low       0.4392      0.7923        0.146               no, mean_slope
fs       5.5         85          high      0.4445      0.7955        0.143               no, mean_slope
=======  ==========  ==========  ========  ==========  ============  ==================  ==============

Every crossing of tt, ss and ff meets every row, and the five corners hold the
ends of that range. The lowest mean-mode slope among these crossings is 0.4586
(ss, 4.5 V, 85 °C, low), above ss_hot at 0.4551, and the highest is 0.5466
(tt, 4.5 V, −40 °C, high), just below ff_cold at 0.5468. The median-mode slope
is at least 0.792 and the mean-mode deviation at most 0.146 % at every
crossing, so those two rows keep a wide margin everywhere.

At the same process, supply and temperature, high passives give a mean-mode
slope 0.002 to 0.008 above low passives. The ladder is driven by ideal sources
and its taps are unloaded, so the resistor corner does not move the taps. The
path by which the passives corner reaches the followers has not been traced.

Crossings outside the rated range
---------------------------------

The rated process range is tt, ss and ff, and every crossing inside it meets
every row. The fs crossings at 85 °C give the lowest mean-mode slopes of the
grid, and four of them miss the mean_slope row:

- fs_4v5_85_low (fs, 4.5 V, 85 °C, low passives), mean_slope 0.4424
- fs_4v5_85_high (fs, 4.5 V, 85 °C, high passives), mean_slope 0.4478
- fs_5v5_85_low (fs, 5.5 V, 85 °C, low passives), mean_slope 0.4392
- fs_5v5_85_high (fs, 5.5 V, 85 °C, high passives), mean_slope 0.4445

The column is therefore not rated at fs, and the datasheet states the rated
range with these figures (section Rated range and the crossings).

Not run
-------

The crossings were run on the extracted column at 2 nA only. They include no
mismatch samples, no schematic runs, no other light level and no supply of
5.0 V away from tt.
