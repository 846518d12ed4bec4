# Reading wrdata files

ngspice's `wrdata` repeats the scale before every vector, so `wrdata file v(clk) v(outp,outn)` writes four columns (time, v(clk), time, v(outp,outn)) and a single noise density writes two (frequency, density). The readers accept this layout and the three-column one that `set wr_singlescale` gives, check that repeated scale columns agree, and reject any row that is not numeric or has another width. A .noise run of 10 kohm and 1 pF at 27 C, written this way, integrated to 64.05 uV between 1 kHz and 1 GHz against 64.05 uV expected from kT/C for that band.
