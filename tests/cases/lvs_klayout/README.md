# Report cases of the KLayout LVS script

Small logs and reports written for tests/test_lvs_klayout.py in the form that the SG13G2
kit's `run_lvs.py` writes them (its `.log` lines and KLayout's `.lvsdb` text): a match, a
mismatch, and the ways a report can be unreadable (garbled, no cross-reference, not an
lvsdb, no verdict, two verdicts, an error line). They are not the output of a deck run;
the tests that run the real deck build their layouts in tmp_path.
