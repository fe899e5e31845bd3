* replica of the offset cell
.subckt replica_offset_cell RL VDD VSS
xc RL plate cap_cmim w=1.19u l=1.19u
xm_gnd plate VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends replica_offset_cell
