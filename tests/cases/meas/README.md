# Measurement cases

Every file in this folder except this one is written by generate.tcl, and the [[rebuilt]] entries of signoff/column.toml check that they match its output. Edit the generator and run `tclsh tests/cases/meas/generate.tcl` rather than editing a case by hand.
