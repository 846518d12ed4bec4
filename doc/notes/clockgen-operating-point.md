# Clock generator operating point at the cold corner

This was seen on the clock generator of commit 610464b, before the input correction's phases PHS and PHU were added.

At the cold corner (ss, 1.14 V, -40 C) the operating point of the clock generator failed. Gmin stepping and source stepping both failed, the transient start reported "timestep too small" at node CK or CKB, and every node voltage came out as NaN. The bench then had no transient, so every figure was missing. The typical, slow and fast corners converged.

The failure looks numerical rather than a fault of the circuit. Removing almost any single transistor of the cell, reversing the rppd terminals, or replacing the rppd by an ideal resistor each made one deck converge, but the same cell failed again once the feedback network, the excitation drivers and the comparator were added as its loads. Starting with CLK high failed as well. Shunt resistors of 1 Gohm on the series nodes of the NOR gates did not help, while a 1 Tohm shunt on any one of several other nodes (CKD1, WIN, DLY, DET or PH1B) did, so no single node is to blame. Two changes made both failing decks converge (the clock generator alone with CLK high, and with all its loads): the KLU solver in place of the default sparse solver, and `.option rshunt=1e12`, which puts 1 Tohm from every node to ground. `rshunt=1e14` also worked and `rshunt=1e15` did not.

The clock testbench sets `rshunt=1e12`. Its leak of about 0.3 pA from a summing node at VCMI moves about 12 aC in a 40 ns phase, which is far below any signal charge. Every deck that contains the clock generator (and the whole front end) needs the same option, or the sign-off configuration must carry it in its simulator options. A deck that runs without it at the cold corner must check that its operating point converged, because a failed one silently becomes a transient start.
