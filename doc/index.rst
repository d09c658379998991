revealspot-cells
================

revealspot-cells draws the SKY130 5 V devices and the primitives built from
them, and the first block built with them, a 32-pixel centre-of-intensity
column after DeWeerth and Mead (A Two-Dimensional Visual Tracking Array). Each
description in designs/ gives the SPICE subcircuit, the GDS and the LEF of
every cell it names, and ``signoff run signoff/library.toml`` and ``signoff
run signoff/column.toml`` sign them off.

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
