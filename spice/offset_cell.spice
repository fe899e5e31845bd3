* offset cell: 0.46 of a unit behind a copy of the bitcell's read port, a row whose weight is always 1
.subckt offset_cell ROW RRST CL VDD VSS

* read port as in the bitcell, pmos held on
xm_rdp plate VSS ROW VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_rdn plate RRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* 1.19 um square: 2.32 fF, 0.45 of the unit, 0.46 extracted with the strip beside it
* below a half unit because the extracted rows carry about 0.04 lsb more (row to plate coupling less the rrst residue)
xc CL plate cap_cmim w=1.19u l=1.19u
.ends offset_cell
