# Deliberate-bug patches

Each patch plants one bug in a copy of the project for a `[[fault]]` entry;
its first lines say that it is a deliberate test bug.

| Patch | Configuration | Bug | Caught by |
|---|---|---|---|
| gate_sense_inverted.patch | signoff/olacount.toml | the NOR takes the latch node GL in place of GLB, drawn and in the schematic | row aperture_reference |
| mdis_unit_width.patch | signoff/olacount_core.toml | one MDIS unit drawn 0.9 um wide instead of 1 um | lvs |
| quench_length.patch | signoff/olacount_blocks.toml | the quench device drawn, and written, with L 1.5 instead of L 8.5 | row shaper_rearm (shaper bench) |
| tile_rst_via.patch | signoff/olacount_blocks.toml | the via from the RST row line left out of the tile | lvs |
| gate_before_wait.patch | signoff/olacount.toml | the sequencer's reset-wait floor stored one count short | row logic_bench |
| clamp_resistor_shorted.patch | signoff/olacount_blocks.toml | a metal2 strap across the clamp resistor XRC, drawn and in the schematic | row column_pm_clamp |
