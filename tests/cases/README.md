# Test inputs of tools/measure.py

Each folder holds one sample file in the format that a bench writes to its
run folder, made up so that its figures are known. The tests in
`tests/test_measure.py` read the files directly, or run the command line with
SIGNOFF_DIR set to the folder. The cases and their answers are listed in the
following table.

| Folder | Content | Answer |
|---|---|---|
| count_ramp | STORE steps of 9.00 + 0.01 (k - 1) mV; COL = 1.05 - 9.5184e-3 k + 1.08e-5 k^2 V | steps 9.00 to 9.47 mV, INL 0.94% (376 x 1.08e-5 V over 48 x 9 mV), counted 48, COL step 9 mV |
| count_missed | count_ramp's steps with the 20th at 0.4 mV (a missed event) | counted 47 |
| count_double | count_ramp's steps with the 30th at 18.5 mV (two packets) | counted 47 |
| count_extra_row | count_ramp with a 50th sample | error, 50 samples where the bench writes 49 |
| count_garbled | count_ramp with text after a number on line 12 | error at line 12 |
| count_short_row | count_ramp with COL missing on line 21 | error at line 21 |
| count_nan | count_ramp with COL `nan` on line 7 | error at line 7 |
| count_truncated | the first 30 samples of count_ramp | error, 30 of 49 samples |
| count_no_col | count_ramp without the COL column | error, no column col_v |
| core_growing, core_shrinking | STORE steps of 5.00 to 5.47 mV, rising and falling with the count | first and last swap, least 5 and greatest 5.47 mV in both |
| aperture_before_larger, aperture_after_larger | references of 9.8 and 10.2 mV around each test, inside 9.6 mV, outside 0.05 and -0.02 mV in either order | references 9.8, 10.2, 9.8 and 10.2 mV first, inside 96%, outside 0.5% and 0.2% in the order of the windows |
| aperture_references_differ | references of 9, 10, 11 and 12 mV, inside 9.12 mV, outside 0.0525 and -0.023 mV | references in order, inside 96%, outside 0.5% and 0.2%, each test against the mean of its own two references |
| aperture_no_packet | references of -0.001 to 0.004 mV and whole steps outside the gate (the gate sense inverted) | the four references, then a comment and no share; exit 0 |
| edges | references 9.8, 10.2, 10.0, 9.9, 10.1 mV, tests at 97%, 95%, 1% and -0.3% of their neighbours' mean | references in order first, inside 97% and 95%, outside 1% and 0.3% |
| edges_spread | references from 9.4 to 10.0 mV | error, references more than 5% apart |
| edges_no_packet | references of -0.002 to 0.004 mV and whole steps outside the gate | the five references, then a comment and no share; exit 0 |
| pair | reference 10 mV, events 9.9 and 10.2 mV | errors 1% and 2% |
| mismatch | 152 mV over 16 events | step 9.5 mV |
| mismatch_no_events, mismatch_reversed | event counts 16 and 16, and 16 and 0 | error, 0 and -16 events between the reads |
| interval | lone steps 10 + 0.002 (STORE - 1700 mV) mV, tested steps off that line by known amounts, outside events at 0.1%, -0.4%, 0.2%, 0% and 0.3% of it | deviations as written, lone slope 0.2%, outside 0.4% |
| interval_no_packet | every step 0.5 mV, on a flat line | error, a lone event took no packet |
| interval_scattered | lone steps of 10 mV with the third at 10.08 mV | error, the lone steps lie 0.654% off their line |
| column | reads of 0, 1, 24 and 48 counts: OUT = 1.322 - 17.5 mV x n, the 24-count read 0.5 mV high; OUT 2 us later off by 0, 0.1, 0.35 and -0.2 mV; STORE steps 10, 10.05 and 10 mV; COL 1.05 - 8.7 mV x n at the signal, 1.038 V at the reset | OUT steps 17.5, 17.479 and 17.5 mV, INL 0.0434% (0.7287 x 0.5 mV over 48 x 17.498 mV), settling 0, 0.571, 2 and 1.143% of a step, gain 0.84 / 0.4176, zero 22 mV above the clamp level |
| column_wrong_counts, column_truncated, column_no_packet | a read of 12 counts in place of 24; three reads; OUT flat | error, each |
| cds | 16 events of 10 mV; COL 8.7 mV under VDD - 0.75 V - 16 x 8.7 mV; OUT at VREF - 15.5 x 17.4 mV | count error -0.5 at OUT and +1 at COL, step 10 mV |
| cds_no_packet, cds_no_events | STORE unchanged; 0 events | error, each |
