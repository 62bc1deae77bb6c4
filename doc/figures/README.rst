Figures
=======

The figures here are generated and committed with the scripts that draw them. Redraw one with its make target rather than editing it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Contents
     - Target
   * - lk_tile.png
     - The drawn 4 x 4 tile with its precharge row below, the tap columns at both ends and the bitline straps above, on the device and routing layers from Activ to Metal3
     - ``make layout-png``, from build/layout/lk_tile.gds through layout/lk_tile_png.py
