xrl_offset rl vdd 0 replica_offset_cell
xrl1 rl vdd 0 replica_cell
xrl2 rl vdd 0 replica_cell
xrl3 rl vdd 0 replica_cell
xrl4 rl vdd 0 replica_cell
xrl5 rl vdd 0 replica_cell
xrl6 rl vdd 0 replica_cell
xrl7 rl vdd 0 replica_cell
xrl8 rl vdd 0 replica_cell
xrl9 rl vdd 0 replica_cell
xrl10 rl vdd 0 replica_cell
xrl11 rl vdd 0 replica_cell
xrl12 rl vdd 0 replica_cell
xrl13 rl vdd 0 replica_cell
xrl14 rl vdd 0 replica_cell
xrl15 rl vdd 0 replica_cell
xrl16 rl vdd 0 replica_cell
xrl17 rl vdd 0 replica_cell
xrl18 rl vdd 0 replica_cell
xrl19 rl vdd 0 replica_cell
xrl20 rl vdd 0 replica_cell
xrl21 rl vdd 0 replica_cell
xrl22 rl vdd 0 replica_cell
xrl23 rl vdd 0 replica_cell
xrl24 rl vdd 0 replica_cell
xrl25 rl vdd 0 replica_cell
xrl26 rl vdd 0 replica_cell
xrl27 rl vdd 0 replica_cell
xrl28 rl vdd 0 replica_cell
xrl29 rl vdd 0 replica_cell
xrl30 rl vdd 0 replica_cell
xrl31 rl vdd 0 replica_cell
xrl32 rl vdd 0 replica_cell
xrl33 rl vdd 0 replica_cell
xrl34 rl vdd 0 replica_cell
xrl35 rl vdd 0 replica_cell
xrl36 rl vdd 0 replica_cell
xrl37 rl vdd 0 replica_cell
xrl38 rl vdd 0 replica_cell
xrl39 rl vdd 0 replica_cell
xrl40 rl vdd 0 replica_cell
xrl41 rl vdd 0 replica_cell
xrl42 rl vdd 0 replica_cell
xrl43 rl vdd 0 replica_cell
xrl44 rl vdd 0 replica_cell
xrl45 rl vdd 0 replica_cell
xrl46 rl vdd 0 replica_cell
xrl47 rl vdd 0 replica_cell
