# Deliberate-bug patches

Each patch plants one bug in a copy of the project for a `[[fault]]` entry;
its first lines say that it is a deliberate test bug.

| Patch | Configuration | Bug | Caught by |
|---|---|---|---|
| gate_sense_inverted.patch | signoff/olacount.toml | the gate latch samples GATE instead of GATE_N | row aperture_out |
| mdis_unit_width.patch | signoff/olacount_core.toml | one MDIS unit drawn 0.9 um wide instead of 1 um | lvs |
| quench_length.patch | signoff/olacount.toml | the quench device drawn with L 1.5 instead of L 8.5 | row dead_time (model bench) |
| gate_before_wait.patch | signoff/olacount.toml | the sequencer's reset-wait floor stored one count short | row logic_bench |
