# Input common-mode feedback

## 1 Design

`icmfb` cancels the static common-mode charge that reaches the summing nodes in phi2, mostly the MIM references against the bench sensor at the MIM corners. Two 0.4 pF capacitors Cic run from one node VIC to INP and INN. VIC sits at VICR plus a gate-source voltage in phi1 and at VL plus the same voltage from the end of phi1, so each summing node receives Cic x (VL - VICR). A small integrator updates VL once a cycle from the summing nodes' common mode against VCMI, in a window PHS late in phi2 that closes before the comparator's strobe rises.

| part | devices | purpose |
|---|---|---|
| driver | MFI (40 uA from VBP), followers MFR (gate VICR) and MFL (gate VL), 24 um / 0.5 um, drain switches on PH1 and PH1B | steps VIC by VL - VICR whatever the follower's gate-source voltage |
| hold | PMOS switch MFH from the followers to VIC, opened by PHH from `clockgen`, with a half-size dummy | VIC keeps its value from the window to phi1 |
| integrator | PMOS pair of 1 um / 1 um devices, gates INP and INN against VCMI, NMOS mirror of 8 um / 2 um into VL, tail 5 uA plus 19 uA while READY is low | learns about five times faster while READY is low than in normal operation |
| dummy set | four PMOS devices as the pair, drains on VSS, fed outside the window; the set not fed has its source pulled to VSS | the summing nodes and VCMI see one set take its channel as the other gives it up |
| hold capacitor | 0.2 pF MIM on VL, with the gate of MFL | the learned voltage |

The tail current is never switched off, only steered between the pair and the dummy set, and the gates of the followers never switch. A learned value that leakage moves is corrected again the next cycle, and a range change keeps VL, because the static charge is the same in both ranges.

The ports of `ota_core` follow.

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | |
| INP, INN | analog | summing nodes |
| OUTP, OUTN | output | amplifier outputs |
| VBP, VBPC, VBNC | input | tail and cascode biases from `bias` |
| VBCM | input | CMFB reference and reset level from the replica in `bias` |
| VCMO | input | output common-mode reference |
| VCMI | input | input common-mode reference, the level the summing nodes reset to |
| VICR | input | phi1 gate level of the correction follower, its own divider in `bias` |
| PH1, PH1B, PH2, PH2B | input | phases from `clockgen` |
| PHS, PHSB | input | correction window from `clockgen` |
| PHH, PHHB | input | hold of VIC from the window to phi1, from `clockgen` |
| RST, RSTB | input | reset hold of the CMFB control node |
| LREADY | input | READY from the logic; low selects the fast update |

## 2 Failures on the way

Each of these was seen in a whole-circuit transient of the step, with the amplification phase stretched, and fixed as the table says.

| failure | cause | fix |
|---|---|---|
| summing nodes settled to VCMI plus 10 mV at the typical corner, VL needed 0.3 V of range at the slow corner | the follower MFR had its gate on VCMI, and each step of VIC kicked VCMI through its gate capacitance | VICR from a divider of its own in `bias`, with 2 pF of decoupling |
| a 12 ns tail in the summing nodes' common mode, 0.18 % differential error 40 ns into phi2 at the slow corner | VIC rose at 20 uA and the current source was cut before MFL stopped, so MFL pulled VIC down at the start of the hold | 40 uA, and VIC is now cut from the followers by a series switch |
| a 1 mV common-mode kick when the window opened | the tail current was switched on, so the sense devices took channel charge from the summing nodes | the tail is steered into a dummy set with the same gates |
| VIC fell 10 mV at the start of the hold | MFL's drain node, held at VSS, was charged from VIC through MFL once its switch opened | the hold switch is in series with VIC and the followers keep running |
| the differential error moved by 0.1 % during a stretched phase | VL kept integrating through the stretched phase and reached VIC through MFL | the window closes on its own RC delay, about 32 ns after the clock rises at the typical corner |
| the summing nodes settled 5 mV above VCMI at the typical corner and 12 mV at the fast corner | the mirror diode sat near 0.59 V while VL sat at 0.19 V to 0.33 V, and the pair's drains at different voltages gave an offset current | a wider mirror (8 um / 2 um), so the diode sits nearer VL |
| the 0.1 % settling of the `settle` testbench rose to 44 ns at the typical corner | after the window the pair's source floated, and the channel charge of its 4 um2 devices leaked back into the summing nodes over tens of nanoseconds | the set that is not fed has its source pulled to VSS, the devices are 1 um / 1 um, and the window closes earlier, so the kick at its end has decayed by 40 ns |

## 3 Range

VIC must step by about +0.2 V at the slow and cold corners, where the references are 10 % large, and by about -0.2 V at the fast corner. A PMOS follower reaches from about its gate-source voltage up to 0.15 V below VDD, which is why Cic is 0.4 pF and not 0.33 pF, and why VICR sits at a quarter of VDD.

## 4 Results
