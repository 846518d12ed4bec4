# Capacitor network and switches

The figures of this note come from schematic runs on the circuits of commit 610464b, with which it was written. The output short of `feedback` is three times wider since (note on the output short), and `capdac` takes a code for each side since the rounding search (note on the logic); the unit sizes are unchanged.

## 1 Design

The capacitor network is built from cap_cmim units and transmission gates (`tgate`). In the kit's model the PLUS terminal is the top plate (Metal5 side) and MINUS the bottom plate. Every MIM in these cells has MINUS on the driven node (an output, EXC, EXCB or a DAC plate node) and PLUS on a summing node, so the bottom-plate parasitic never loads INP or INN.

The unit sizes follow from 1.5 fF/um2 and 40 aF/um of perimeter, as the following table gives.

| unit | cap_cmim w = l | typical value |
|---|---|---|
| feedback unit | 22.31 um | 0.750 pF (0.7502 pF in the model) |
| reference capacitor | 31.57 um | 1.500 pF |
| DAC unit | 1.72 um | 4.71 fF |

## 2 Feedback network

Each side has one fixed unit and three switched units, from INP to OUTN and from INN to OUTP. A switched unit has an NMOS series switch at its inner plate (8 um, minimum length, at VCMI) and a tgate at its outer plate (56 um NMOS and PMOS at 0.3 um). With RNG low an NMOS parks the inner plate on VCMI and a 4 um tgate parks the outer plate on VCMO. The summing nodes are reset to VCMI on PH1E by 4 um NMOS switches, with half-size dummies on PH1EB. The outputs are shorted on PH1 by an 8 um tgate at 0.5 um.

The series tgates are the heaviest load on RNG and RNGB, an estimated 1.4 pF of gate each. RNG changes only at a range change, inside phi1, so slow edges there are harmless.

## 3 Excitation drivers

ROT is pulled up to VEXC on PH2 by a tgate of 72 um NMOS and 36 um PMOS at 0.3 um, and pulled down on PH1 by an 8 um NMOS. EXC has the same structure at one sixth of the width, because it carries only the DAC plates. EXCB is pulled down on PH2 by a 7 um NMOS sized for the time constant of ROT at the cold corner, and pulled up on PH1 by a 16 um and 8 um tgate. Each node floats between its phases.

## 4 DAC

Each side has 63 units in groups of 1 to 32, each unit its own instance. Each group's plate node has one tgate to EXC and one to EXCB, 0.5 um to 4 um wide in proportion to the group, all at 0.3 um. On the INP side a set bit selects EXCB, on the INN side EXC. A code D gives an equivalent imbalance of -2 (2 D - 63) Cu, which is -126 Cu for code 111111 and -2 Cu for the reset code 100000.

## 5 Results

The switch testbench measures each switch alone with a 10 uA test current into the node that it passes. The results are the following, in ohm.

| switch | level | typical | cold | slow | fast |
|---|---|---|---|---|---|
| output short | VCMO | 660 | 1030 | 1114 | 390 |
| feedback series, output side | VCMO | 68 | 126 | 111 | 42 |
| feedback series, output side | VCMO + 0.2 V | 150 | 220 | 214 | 95 |
| feedback series, output side | VCMO - 0.2 V | 35 | 37 | 55 | 24 |
| feedback series, inner side | VCMI | 149 | 207 | 210 | 115 |
| park, inner plate | VCMI | 654 | 947 | 932 | 499 |
| park, outer plate | VCMO | 1051 | 2270 | 1753 | 634 |
| summing-node reset | VCMI | 299 | 417 | 422 | 231 |
| ROT pull-up | 0.6 V | 54 | 127 | 103 | 30 |
| ROT pull-down | 0 V | 79 | 82 | 105 | 67 |
| EXC pull-up | 0.6 V | 348 | 920 | 680 | 189 |
| EXC pull-down | 0 V | 331 | 350 | 440 | 278 |
| EXCB pull-up | 0.6 V | 249 | 612 | 481 | 136 |
| EXCB pull-down | 0 V | 91 | 94 | 120 | 77 |
| DAC plate, bit 5 | 0 V | 267 | 229 | 397 | 197 |
| DAC plate, bit 5 | 0.6 V | 1130 | 3782 | 2295 | 599 |
| DAC plate, bit 0 | 0 V | 2330 | 2104 | 3545 | 1689 |
| DAC plate, bit 0 | 0.6 V | 12444 | 25422 | 22606 | 5635 |

The same testbench steps the drivers into their loads (ROT with 1 pF of pad and both 1.5 pF sensor halves, EXCB with the references and the DAC at its reset code) and releases an output pair 0.4 V apart in the 2 pF range. The settling times are from PH2 rising to within 0.1 % of the final level.

| figure | typical | cold | slow | fast |
|---|---|---|---|---|
| ROT settling (ns) | 1.45 | 3.14 | 2.82 | 0.80 |
| EXCB settling (ns) | 2.57 | 3.12 | 3.80 | 1.91 |
| EXC settling (ns) | 1.71 | 4.15 | 3.42 | 0.91 |
| output difference left after 38 ns of PH1 (% of 0.4 V) | 0.0000 | 0.0004 | 0.0012 | 0.0000 |
| stray capacitance from a summing node to an output through the parked units (fF) | 0.0 | 0.0 | 0.0 | 0.0 |

The stray figure covers the schematic only, since the layout's routing is not yet drawn. ROT and EXCB are matched within 1 % at the cold corner, and EXCB is slower than ROT by up to a factor of 2.4 at the other corners, because the pull-down has full gate drive while the pull-up passes a mid-rail level.

The DAC testbench integrates the charge that the DAC delivers into summing nodes held at VCMI when EXC and EXCB step by 0.6 V.

| figure | typical | cold | slow | fast |
|---|---|---|---|---|
| code 111111 (pF) | -0.594 | -0.650 | -0.650 | -0.538 |
| code 000000 (pF) | 0.594 | 0.650 | 0.650 | 0.538 |
| one code step (fF) | 18.9 | 20.6 | 20.6 | 17.1 |
| step from 011111 to 100000 (fF) | 18.9 | 20.6 | 20.6 | 17.1 |

The span covers 0.5 pF either side at the fast corner with 7.6 % to spare. One step is 15.1 mV at the output in the 0.5 pF range at the typical corner.
