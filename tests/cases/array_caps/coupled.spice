* unit array with round capacitances and couplings onto the row plates
.subckt cap_array CL RL VREF VDD VSS
X2 CL plate0 cap_cmim l=1.8u w=1.8u
X3 plate0 qb0 ROW0 VDD sg13_lv_pmos w=0.3u l=0.13u
C0a CL plate0 0.2f
C0b plate0 VSS 1e-15
X6 CL plate1 cap_cmim l=1.8u w=1.8u
X7 plate1 qb1 ROW1 VDD sg13_lv_pmos w=0.3u l=0.13u
C1a CL plate1 0.2f
C1b plate1 VSS 1e-15
X10 CL plate2 cap_cmim l=1.8u w=1.8u
X11 plate2 qb2 ROW2 VDD sg13_lv_pmos w=0.3u l=0.13u
C2a CL plate2 0.2f
C2b plate2 VSS 1e-15
X14 CL plate3 cap_cmim l=1.8u w=1.8u
X15 plate3 qb3 ROW3 VDD sg13_lv_pmos w=0.3u l=0.13u
C3a CL plate3 0.2f
C3b plate3 VSS 1e-15
X18 CL plate4 cap_cmim l=1.8u w=1.8u
X19 plate4 qb4 ROW4 VDD sg13_lv_pmos w=0.3u l=0.13u
C4a CL plate4 0.2f
C4b plate4 VSS 1e-15
X22 CL plate5 cap_cmim l=1.8u w=1.8u
X23 plate5 qb5 ROW5 VDD sg13_lv_pmos w=0.3u l=0.13u
C5a CL plate5 0.2f
C5b plate5 VSS 1e-15
X26 CL plate6 cap_cmim l=1.8u w=1.8u
X27 plate6 qb6 ROW6 VDD sg13_lv_pmos w=0.3u l=0.13u
C6a CL plate6 0.2f
C6b plate6 VSS 1e-15
X30 CL plate7 cap_cmim l=1.8u w=1.8u
X31 plate7 qb7 ROW7 VDD sg13_lv_pmos w=0.3u l=0.13u
C7a CL plate7 0.2f
C7b plate7 VSS 1e-15
X34 CL plate8 cap_cmim l=1.8u w=1.8u
X35 plate8 qb8 ROW8 VDD sg13_lv_pmos w=0.3u l=0.13u
C8a CL plate8 0.2f
C8b plate8 VSS 1e-15
X38 CL plate9 cap_cmim l=1.8u w=1.8u
X39 plate9 qb9 ROW9 VDD sg13_lv_pmos w=0.3u l=0.13u
C9a CL plate9 0.2f
C9b plate9 VSS 1e-15
X42 CL plate10 cap_cmim l=1.8u w=1.8u
X43 plate10 qb10 ROW10 VDD sg13_lv_pmos w=0.3u l=0.13u
C10a CL plate10 0.2f
C10b plate10 VSS 1e-15
X46 CL plate11 cap_cmim l=1.8u w=1.8u
X47 plate11 qb11 ROW11 VDD sg13_lv_pmos w=0.3u l=0.13u
C11a CL plate11 0.2f
C11b plate11 VSS 1e-15
X50 CL plate12 cap_cmim l=1.8u w=1.8u
X51 plate12 qb12 ROW12 VDD sg13_lv_pmos w=0.3u l=0.13u
C12a CL plate12 0.2f
C12b plate12 VSS 1e-15
X54 CL plate13 cap_cmim l=1.8u w=1.8u
X55 plate13 qb13 ROW13 VDD sg13_lv_pmos w=0.3u l=0.13u
C13a CL plate13 0.2f
C13b plate13 VSS 1e-15
X58 CL plate14 cap_cmim l=1.8u w=1.8u
X59 plate14 qb14 ROW14 VDD sg13_lv_pmos w=0.3u l=0.13u
C14a CL plate14 0.2f
C14b plate14 VSS 1e-15
X62 CL plate15 cap_cmim l=1.8u w=1.8u
X63 plate15 qb15 ROW15 VDD sg13_lv_pmos w=0.3u l=0.13u
C15a CL plate15 0.2f
C15b plate15 VSS 1e-15
Xoffset CL plate_offset cap_cmim l=1.385u w=1.385u
Xoffset_read plate_offset VSS OFFSET_ROW VDD sg13_lv_pmos w=0.3u l=0.13u
Coffset CL plate_offset 0.1f
Xdac0_0 CL dac0_0 cap_cmim l=1.8u w=1.8u
Xdrive0_0 dac0_0 selb0_0 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert0_0 selb0_0 SEL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac1_0 CL dac1_0 cap_cmim l=1.8u w=1.8u
Xdrive1_0 dac1_0 selb1_0 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert1_0 selb1_0 SEL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac1_1 CL dac1_1 cap_cmim l=1.8u w=1.8u
Xdrive1_1 dac1_1 selb1_1 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert1_1 selb1_1 SEL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac2_0 CL dac2_0 cap_cmim l=1.8u w=1.8u
Xdrive2_0 dac2_0 selb2_0 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert2_0 selb2_0 SEL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac2_1 CL dac2_1 cap_cmim l=1.8u w=1.8u
Xdrive2_1 dac2_1 selb2_1 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert2_1 selb2_1 SEL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac2_2 CL dac2_2 cap_cmim l=1.8u w=1.8u
Xdrive2_2 dac2_2 selb2_2 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert2_2 selb2_2 SEL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac2_3 CL dac2_3 cap_cmim l=1.8u w=1.8u
Xdrive2_3 dac2_3 selb2_3 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert2_3 selb2_3 SEL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac3_0 CL dac3_0 cap_cmim l=1.8u w=1.8u
Xdrive3_0 dac3_0 selb3_0 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert3_0 selb3_0 SEL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac3_1 CL dac3_1 cap_cmim l=1.8u w=1.8u
Xdrive3_1 dac3_1 selb3_1 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert3_1 selb3_1 SEL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac3_2 CL dac3_2 cap_cmim l=1.8u w=1.8u
Xdrive3_2 dac3_2 selb3_2 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert3_2 selb3_2 SEL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac3_3 CL dac3_3 cap_cmim l=1.8u w=1.8u
Xdrive3_3 dac3_3 selb3_3 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert3_3 selb3_3 SEL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac3_4 CL dac3_4 cap_cmim l=1.8u w=1.8u
Xdrive3_4 dac3_4 selb3_4 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert3_4 selb3_4 SEL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac3_5 CL dac3_5 cap_cmim l=1.8u w=1.8u
Xdrive3_5 dac3_5 selb3_5 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert3_5 selb3_5 SEL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac3_6 CL dac3_6 cap_cmim l=1.8u w=1.8u
Xdrive3_6 dac3_6 selb3_6 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert3_6 selb3_6 SEL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac3_7 CL dac3_7 cap_cmim l=1.8u w=1.8u
Xdrive3_7 dac3_7 selb3_7 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert3_7 selb3_7 SEL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac4_0 CL dac4_0 cap_cmim l=1.8u w=1.8u
Xdrive4_0 dac4_0 selb4_0 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert4_0 selb4_0 SEL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac4_1 CL dac4_1 cap_cmim l=1.8u w=1.8u
Xdrive4_1 dac4_1 selb4_1 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert4_1 selb4_1 SEL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac4_2 CL dac4_2 cap_cmim l=1.8u w=1.8u
Xdrive4_2 dac4_2 selb4_2 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert4_2 selb4_2 SEL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac4_3 CL dac4_3 cap_cmim l=1.8u w=1.8u
Xdrive4_3 dac4_3 selb4_3 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert4_3 selb4_3 SEL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac4_4 CL dac4_4 cap_cmim l=1.8u w=1.8u
Xdrive4_4 dac4_4 selb4_4 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert4_4 selb4_4 SEL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac4_5 CL dac4_5 cap_cmim l=1.8u w=1.8u
Xdrive4_5 dac4_5 selb4_5 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert4_5 selb4_5 SEL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac4_6 CL dac4_6 cap_cmim l=1.8u w=1.8u
Xdrive4_6 dac4_6 selb4_6 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert4_6 selb4_6 SEL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac4_7 CL dac4_7 cap_cmim l=1.8u w=1.8u
Xdrive4_7 dac4_7 selb4_7 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert4_7 selb4_7 SEL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac4_8 CL dac4_8 cap_cmim l=1.8u w=1.8u
Xdrive4_8 dac4_8 selb4_8 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert4_8 selb4_8 SEL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac4_9 CL dac4_9 cap_cmim l=1.8u w=1.8u
Xdrive4_9 dac4_9 selb4_9 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert4_9 selb4_9 SEL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac4_10 CL dac4_10 cap_cmim l=1.8u w=1.8u
Xdrive4_10 dac4_10 selb4_10 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert4_10 selb4_10 SEL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac4_11 CL dac4_11 cap_cmim l=1.8u w=1.8u
Xdrive4_11 dac4_11 selb4_11 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert4_11 selb4_11 SEL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac4_12 CL dac4_12 cap_cmim l=1.8u w=1.8u
Xdrive4_12 dac4_12 selb4_12 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert4_12 selb4_12 SEL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac4_13 CL dac4_13 cap_cmim l=1.8u w=1.8u
Xdrive4_13 dac4_13 selb4_13 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert4_13 selb4_13 SEL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac4_14 CL dac4_14 cap_cmim l=1.8u w=1.8u
Xdrive4_14 dac4_14 selb4_14 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert4_14 selb4_14 SEL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xdac4_15 CL dac4_15 cap_cmim l=1.8u w=1.8u
Xdrive4_15 dac4_15 selb4_15 VREF VDD sg13_lv_pmos w=0.6u l=0.13u
Xinvert4_15 selb4_15 SEL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xreplica0 RL replica0 cap_cmim l=1.8u w=1.8u
Xreplica1 RL replica1 cap_cmim l=1.8u w=1.8u
Xreplica2 RL replica2 cap_cmim l=1.8u w=1.8u
Xreplica3 RL replica3 cap_cmim l=1.8u w=1.8u
Xreplica4 RL replica4 cap_cmim l=1.8u w=1.8u
Xreplica5 RL replica5 cap_cmim l=1.8u w=1.8u
Xreplica6 RL replica6 cap_cmim l=1.8u w=1.8u
Xreplica7 RL replica7 cap_cmim l=1.8u w=1.8u
Xreplica8 RL replica8 cap_cmim l=1.8u w=1.8u
Xreplica9 RL replica9 cap_cmim l=1.8u w=1.8u
Xreplica10 RL replica10 cap_cmim l=1.8u w=1.8u
Xreplica11 RL replica11 cap_cmim l=1.8u w=1.8u
Xreplica12 RL replica12 cap_cmim l=1.8u w=1.8u
Xreplica13 RL replica13 cap_cmim l=1.8u w=1.8u
Xreplica14 RL replica14 cap_cmim l=1.8u w=1.8u
Xreplica15 RL replica15 cap_cmim l=1.8u w=1.8u
Xreplica16 RL replica16 cap_cmim l=1.8u w=1.8u
Xreplica17 RL replica17 cap_cmim l=1.8u w=1.8u
Xreplica18 RL replica18 cap_cmim l=1.8u w=1.8u
Xreplica19 RL replica19 cap_cmim l=1.8u w=1.8u
Xreplica20 RL replica20 cap_cmim l=1.8u w=1.8u
Xreplica21 RL replica21 cap_cmim l=1.8u w=1.8u
Xreplica22 RL replica22 cap_cmim l=1.8u w=1.8u
Xreplica23 RL replica23 cap_cmim l=1.8u w=1.8u
Xreplica24 RL replica24 cap_cmim l=1.8u w=1.8u
Xreplica25 RL replica25 cap_cmim l=1.8u w=1.8u
Xreplica26 RL replica26 cap_cmim l=1.8u w=1.8u
Xreplica27 RL replica27 cap_cmim l=1.8u w=1.8u
Xreplica28 RL replica28 cap_cmim l=1.8u w=1.8u
Xreplica29 RL replica29 cap_cmim l=1.8u w=1.8u
Xreplica30 RL replica30 cap_cmim l=1.8u w=1.8u
Xreplica31 RL replica31 cap_cmim l=1.8u w=1.8u
Xreplica32 RL replica32 cap_cmim l=1.8u w=1.8u
Xreplica33 RL replica33 cap_cmim l=1.8u w=1.8u
Xreplica34 RL replica34 cap_cmim l=1.8u w=1.8u
Xreplica35 RL replica35 cap_cmim l=1.8u w=1.8u
Xreplica36 RL replica36 cap_cmim l=1.8u w=1.8u
Xreplica37 RL replica37 cap_cmim l=1.8u w=1.8u
Xreplica38 RL replica38 cap_cmim l=1.8u w=1.8u
Xreplica39 RL replica39 cap_cmim l=1.8u w=1.8u
Xreplica40 RL replica40 cap_cmim l=1.8u w=1.8u
Xreplica41 RL replica41 cap_cmim l=1.8u w=1.8u
Xreplica42 RL replica42 cap_cmim l=1.8u w=1.8u
Xreplica43 RL replica43 cap_cmim l=1.8u w=1.8u
Xreplica44 RL replica44 cap_cmim l=1.8u w=1.8u
Xreplica45 RL replica45 cap_cmim l=1.8u w=1.8u
Xreplica46 RL replica46 cap_cmim l=1.8u w=1.8u
Csel4 CL SEL4 10a
Csel4r SEL4 RL 2a
Crow3 ROW3 CL 4e-18
Crrst5 CL RRST5 3a
Crrst5r RL RRST5 5a
Cselb CL selb0_0 1a
Cwwl WWL2 CL 7a
Clines CL RL 15f
Cplates34 plate3 plate4 0.02f
Cplates45 plate4 plate5 0.03f
Cplates4o plate4 plate_offset 0.01f
Cplates4d plate4 dac0_0 0.05f
Crow4 ROW4 plate4 0.1f
Crow9 ROW9 plate9 0.05f
Crow9x ROW9 plate8 0.04f
.ends cap_array
