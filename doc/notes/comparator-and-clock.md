# Comparator and clock generator

The comparator is that of commit 610464b, with which this note was written, and has not changed since. The clock generator has since gained the input correction's phases PHS and PHU and the EN latch; its phi1 delay on the present circuits is in the README's design benches.

## 1 Comparator

The comparator is a StrongARM stage followed by two equal inverters and a NOR set-reset latch. CLK high evaluates, and CLK low resets the StrongARM outputs high while the latch holds Q and QB at full swing. Q rises when INP is above INN.

The input pair is NMOS, 35 um by 0.7 um a device (24.5 um2, W/L 50), on an 8 um tail. The cross-coupled devices are 4 um by 0.5 um so that their mismatch adds little to that of the pair, and the reset devices are 1 um at minimum length. The testbench drives the inputs at VCMO through 300 ohm with 1 pF on each, and the strobe through 200 ohm with 0.5 ns edges. The offset is the input at which the decision flips on a slow ramp of 0.25 mV a strobe, and the decision time runs from the strobe's 50 % point to the 50 % point of the rising latch output, with 1 mV of input either side of that offset.

The results are the following.

| figure | typical | cold | slow | fast | cold, 16 mismatch samples |
|---|---|---|---|---|---|
| decision time (ns) | 0.98 | 1.09 | 1.43 | 0.68 | 1.05 to 1.12 |
| offset (mV) | 0.1 | 0.1 | 0.1 | 0.1 | -2.40 to 3.35, 1.80 rms |
| input capacitance in reset (fF) | 51 | 50 | | | 50.3 to 50.5 |

The decision time limit is 8 ns at the cold corner and the offset limit is 3 mV rms. The nominal offset of 0.1 mV lies within one step of the ramp.

## 2 Clock generator

CLK enters through two inverters. PH2 is the NOR of a slowed copy of CKB and of PH1 taken two stages late, so PH2 rises only once PH1 has fallen and falls about 0.5 ns after the strobe rises. The phi1 window opens when CK and PH2 are both low. It starts an RC delay (27 kohm of rppd into 0.5 pF of cap_cmim), which a threshold inverter and two more stages turn into an edge, and PH1E is the NOR of CK and that edge. PH1 follows PH1E by two stages. Both fall straight from CK when the clock rises, so only their rising edges wait for the delay. STRB is the NOR of CK and the inverted EN.

The testbench drives CLK through 50 ohm with 0.5 ns edges and loads the phases with the feedback network, the excitation drivers and the comparator, plus 60 fF on each of PH1, PH1B, PH2 and PH2B for the CMFB switches and 20 fF to 50 fF of wiring on each phase. Times are between 50 % points and are measured from the CLK pin, and the non-overlap is taken between the 10 % point of the falling phase and the 10 % point of the rising one, on both the true and the complementary signals.

| figure | typical | cold | slow | fast |
|---|---|---|---|---|
| PH1 rise after CLK falls (ns) | 12.58 | 15.57 | 15.88 | 9.95 |
| PH1E rise after CLK falls (ns) | 12.32 | 15.22 | 15.51 | 9.76 |
| STRB rise after CLK falls (ns) | 0.36 | 0.47 | 0.47 | 0.27 |
| PH2 fall after STRB rises (ns) | 0.53 | 0.53 | 0.75 | 0.39 |
| PH1E fall after CLK rises (ns) | 0.45 | 0.60 | 0.60 | 0.35 |
| PH1 fall after PH1E falls (ns) | 0.27 | 0.36 | 0.38 | 0.20 |
| PH2 rise after PH1 falls (ns) | 0.33 | 0.44 | 0.46 | 0.24 |
| non-overlap, CLK rising (ns) | 0.18 | 0.26 | 0.26 | 0.12 |
| non-overlap, CLK falling (ns) | 11.26 | 13.99 | 14.03 | 8.98 |
| PH2 rise time, 10 % to 90 % (ns) | 0.19 | 0.22 | 0.25 | 0.14 |
| STRB with EN low (V) | 0.0001 | 0.0001 | 0.0001 | 0.0001 |

The gate capacitance that the cells present on each phase was taken from a small-signal analysis at the typical corner, with every cell biased in the phase where that signal is high. It is given below, without the CMFB switches and the wiring.

| phase | PH1E | PH1EB | PH1 | PH1B | PH2 | PH2B | STRB |
|---|---|---|---|---|---|---|---|
| gate load (fF) | 16 | 8 | 121 | 71 | 298 | 138 | 15 |

The phi1 delay stays inside 8 ns to 20 ns at every corner. The phase edges are between 0.12 ns and 0.27 ns, faster than the 0.5 ns aimed at, because the drivers were sized for the estimated loads before the real cells replaced them.
