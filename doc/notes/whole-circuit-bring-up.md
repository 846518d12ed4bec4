# Whole-circuit bring-up

The faults below were seen on the circuits of commit 665c612.

The first runs of the whole circuit (`settle` and `convert` at the typical corner, schematic) showed four faults. Each is listed with its cause and fix.

## 1 CMFB reset input left floating

The output common mode sat at 1.03 V during reset and VCMO was pulled from 0.6 V to 0.82 V. The frontend joined the buffered reset to the logic as LRSTN but passed an unconnected net RSTB to `ota_core`, so the PMOS halves of the CMFB reset switches floated near 0.66 V. The core now takes LRSTN as its RSTB.

## 2 Sensor written as a time-varying capacitance

The first sensor model added the imbalance through a B source, `I = ddt(C(t) (V(ROT) - V(INP)))`. A bare test against an ideal source gave the right charge, but inside the circuit the 0.5 pF range read 0.4376 V for +0.5 pF and -0.4963 V for -0.5 pF, against 0.39 V with fixed capacitors. A `ddt()` in a B source is not integrated with the circuit's own charge-conserving formula, so charge was lost or gained at every step. The bench sensor is now a set of fixed capacitor pairs, one a sensor state, joined to the stators by bench switches that change only in phi1, while the stators are held on VCMI.

## 3 Logic state carried into a second analysis

The settle deck first ran range 0 and range 1 as two transients. In the second one the DAC code never reached its reset value, so range 1 read a 0.119 V offset, the whole DAC span. The Verilator model behind d_cosim keeps its state and time from the first analysis. Both ranges now run in one transient, separated by a second reset, and the settling measurement splits the record at the long amplification phases.

## 4 Operating point at the fast corner

With the sparse solver the operating point of the whole circuit failed at the fast corner (gmin and source stepping both failed, and every node came out NaN), and it needed source stepping at the others. KLU converges at once, so the whole-circuit decks select it. The noise deck keeps the sparse solver, because KLU gives wrong `.noise` results. signoff's own `rshunt=1e12` in the configuration helps the clock generator's operating point at the cold corner.
