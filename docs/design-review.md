# Design review: the project's answers

The findings DR1 to DR8 come from the design review of the plan (the shared
document "Design review of the OLACOUNT plan"); cases C1 and C2 from the
second review of the plan (issue 4). For each: the run or bench figure that
answers it and its result, or "open" with the issue that will answer it.
Figures name their run; `signoff sim signoff/olacount.toml BENCH --corner X`
prints them, and the CI run (`make test`) prints the rows.

