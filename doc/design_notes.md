# Hall Front End: Design Notes

Each failure met while designing the front end is kept here with its cause and its fix, newest last within each section.

## 1. Build and Verification

| Failure | Cause | Fix |
|---|---|---|
| The post-script tests for a garbled and a missing figure passed although their logs were not in the repository. | `*.log` in .gitignore also dropped tests/cases/*.log, and a log that does not exist makes the script fail for the wrong reason. | tests/cases/*.log is excepted in .gitignore, and the tests first check that every case file is present. |
| plate_bias netlisted with every device "IS MISSING" and the build went on. | The environment sets `PDK` to another kit, which the Makefile's `?=` accepted, so xschem read the wrong rc file. The guard only looked for the `.subckt` line. | The Makefile sets `PDK := ihp-sg13g2` and fails on any "IS MISSING" in a netlist. |
