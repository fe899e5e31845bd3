* the column's own netlists; the leaf blocks come from the configuration's library
.include spice/cap_array.spice
.include spice/stackcap_column.spice
