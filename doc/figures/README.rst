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
   * - margin.png
     - Low and high read margins of the 40 mismatch samples at ss, 1.0 V, -20 C and 85 C, with the 50 mV limit and each mean less 4 sigma
     - ``make datasheet-figures``, from the margin runs and spec/values.csv of RUN through scripts/datasheet_figures.py
   * - strike.png
     - The four storage nodes of a cell storing 1 and the strike current when q1 is struck in hold at tt
     - ``make datasheet-figures``, from spec/strike/tt/strike.txt of RUN
   * - read.png
     - CLK, RWL0, RBL0, RBL1, VREF, SAE, DOUT0 and DOUT1 in one read at tt
     - ``make datasheet-figures``, from spec/model/tt/read_waveforms.txt of RUN, which the model bench writes
   * - access.png
     - Read access against supply at -20, 27 and 85 C from the model, with the access bench's figure and the model bench's transistor read at each corner
     - ``make datasheet-figures``, from SWEEP (``make model-sweep``), spec/values.csv and the model bench's model.json of RUN
   * - error_rate.png
     - Read error rate of each stored value against supply at -20, 27 and 85 C from the model, with the points of the margin rows at ss, 1.0 V
     - ``make datasheet-figures``, from SWEEP and spec/values.csv of RUN

``make datasheet-figures`` also writes doc/electrical.rst. RUN is a run folder of ``signoff run signoff/lilkeep.toml`` (build/signoff/lilkeep by default) and RUN_NAME names it in the figures and the table. margin.png, strike.png and read.png were drawn from the CI run on commit aee3d51, and access.png and error_rate.png from the CI run on commit fc77581 and the model sweep of commit bdc0a47.
