comparator offset on the replica and compute lines, bisection after a high decision
.param directions=1
.include bench/comparator_offset.inc
.end
