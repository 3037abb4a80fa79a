# Deliberate-bug patches

Each patch here plants one bug in a copy of the project for a `[[fault]]` of
`signoff/olacount.toml`; its first lines say that it is a deliberate test bug.
None is written yet: each comes with the part that it guards (see
`signoff/pending`, key `faults`).
