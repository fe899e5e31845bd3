comparator offset on the replica and compute lines, bisection from both sides and their hysteresis
.param directions=2
.include bench/comparator_offset.inc
.end
