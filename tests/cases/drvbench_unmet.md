<!-- Test case: an unmet list for the driver bench gate's sorting tests (tests/test_drvbench.py), written here; not the project's UNMET.md. It lists two of the gate's keys: one run's miss and one SPEC 7.5 term (the swing floor at that condition). -->
# Unmet list (test case)

| SPEC | item | state | reason |
|---|---|---|---|
| 7.1 | ls_drv at slow 1 pF | not met | hand-made figures of the test: `miss:drvbench ls_drv slow 1pF` |
| 7.5 | swing at slow 1 pF | not met | hand-made figures of the test: `miss:drvbench ls_drv swing slow 1pF` |
