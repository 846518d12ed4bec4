# Comparator hysteresis from the set-reset latch

The first comparator fed the StrongARM outputs straight into a NAND set-reset latch. With nominal models its threshold on a slow rising ramp sat at +3.6 mV, and a 1 mV step below that threshold did not clear Q. The suspected cause was the latch itself. Each NAND gate loads its StrongARM output through a series NMOS whose source is grounded or floating depending on the stored state, so the two outputs carry unequal capacitance and the lighter one regenerates faster, which favours the previous decision.

Two equal inverters now buffer the StrongARM outputs, and a NOR latch takes their outputs. Each StrongARM output sees only its own inverter, whose load depends on nothing stored. The nominal threshold fell to 0.1 mV, within one 0.25 mV step of the testbench ramp, and the 1 mV steps either side of it now toggle Q at every strobe.
