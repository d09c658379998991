revealspot-cells
================

revealspot-cells draws the SKY130 5 V devices, the primitives built from them
and two blocks after DeWeerth and Mead (A Two-Dimensional Visual Tracking
Array): a 32-pixel centre-of-intensity column and a tile of 32 by 32 receptors
with an edge array for each axis. Each description in designs/ gives the SPICE
subcircuit, the GDS and the LEF of every cell it names. ``signoff run`` judges
the library on signoff/library.toml, the column on signoff/column.toml and the
tile on signoff/tile.toml.

.. toctree::
   :maxdepth: 1

   library
   pixel
   column
   datasheet
   tile
   model
   light_area
   slope_mismatch
   crossings
   ladder_mismatch
   design_review
