# Unit array layout

The unit array `cap_array` is drawn by cap_array.py from the PDK's PCells (cap_cmim, sg13_lv_nmos and sg13_lv_pmos) and plain shapes. The script is Python because KLayout runs Python or Ruby scripts, and not Tcl. Every other script of the project is Tcl.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/cap_array.py

It is run from the project root and writes build/layout/cap_array.gds. The same command with plot_cap_array.py draws doc/plots/cap_array.png, the whole array in two halves with its ports and a legend of the layers, from that GDS.

## Floorplan

The array is 7.0 um wide and 208 um tall. It has two columns of 52 slots each, on a pitch of 4.0 um. Each unit cell is 3.5 um by 4.0 um. The compute line CL is on the left column and the replica line RL is on the right one.

| Slots from the bottom | CL column | RL column |
|---|---|---|
| 0 and 1 | dummy units | dummy units |
| 2 to 17 | bitcells of rows 0 to 15 | replica cells |
| 18 | offset cell | replica offset cell |
| 19 to 49 | DAC cells on SEL0, SEL1, SEL2, SEL3 and SEL4, in that order | replica cells |
| 50 and 51 | dummy units | dummy units |

The MIM of each unit is centred in its slot on a Metal5 plate that is 3.32 um long along the column. A Metal5 shield 0.2 um wide lies on every boundary between two slots, from the inner end of the lower dummies to the inner end of the upper ones. Each shield crosses both columns at a right angle, stands 0.24 um (the wide-metal space) from the plates on either side, and is tied to the VSS rail of each column by a Via3 and Via4 stack. Every unit therefore sees a grounded shield above and below it instead of the plate of its neighbour. This matters during compute, when the plate of a bitcell with X = 1 and W = 0 floats while the plate next to it can rise to VREF.

In the offset slots the plate is a square of 2.39 um, which is the Metal5 enclosure of the 1.19 um MIM, centred in the slot. The strip then adds less capacitance beside the offset MIM than beside a full unit, and the offset unit's charge stays near its design value of 0.46 of a unit. Both TopMetal1 strips are 1.8 um wide and run from 0.5 um before the first active MIM to 0.5 um past the last one. Each pair of dummy units shares one plate and one TopMetal1 piece, which are joined by a TopVia1 between the two MIMs and tied to VSS.

Devices and wiring sit under the plates. Rails run along the column on Metal3, row lines cross the cell on Metal2, and Metal4 only carries the via stacks up to the plates and shields. The Via4 of a plate stack is placed at the upper end of its Metal4 pad, because the bitcell's stack sits below the lower end of its plate. A switching wire crosses a gap between plates only at a right angle, and no row line reaches the RL column.

## Ports

| Port | Layer | Place |
|---|---|---|
| ROW0 to ROW15, RRST0 to RRST15, WWL0 to WWL15 | Metal2 | left edge, in their bitcell's slot |
| OFFSET_ROW, OFFSET_RRST | Metal2 | left edge, slot 18 |
| SEL0 to SEL4 | Metal2 | left edge, in the lowest slot of the group |
| WBL, WBLB, VDD, VSS | Metal3 | lower edge |
| VREF | Metal3 | upper edge |
| CL, RL | TopMetal1 | on the strips |

## Checks

signoff/cap_array.toml checks the GDS against spice/cap_array.spice (DRC, LVS and extraction) and runs the array_caps bench on the extracted netlist. The bench reads the couplings of the switching nets to both lines and their worst sum, the offset unit's ratio and the match of the two lines. It also reads the charge that reaches a floating bitcell plate during compute, in LSB of that plate's total capacitance (the extracted capacitance on the node plus the MIM at the corner, without the junctions):

| Figure | Meaning | Limit |
|---|---|---|
| row_plate_coupling_lsb | worst bitcell plate's coupling to the other bitcell plates and the offset plate | at most 0.03 LSB |
| row_to_plate_lsb | sum over the 16 rows of the coupling of ROWk to the plate of bitcell k | reported |

Two plates facing each other across a 0.24 um gap would couple by about 0.71 fF. With the shields, the extracted coupling between neighbouring bitcell plates is 0.015 fF.
