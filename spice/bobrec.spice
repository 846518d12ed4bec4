* ----------------------------------------------------------------------------
* bobrec.spice    Bobrec top, analog front end and SAR logic
* ----------------------------------------------------------------------------
* The SAR runs through d_cosim from the Verilator model that `make cosim`
* builds. The bridges stand for the logic's own input and output cells. The
* node lists are read highest bit first, in the order of sar_cosim's vectors.

.subckt bobrec VDD VSS CLK RST_N RANGE IREF VEXC ROT INP INN OUTP OUTN READY
+ CALSAT
Xfe VDD VSS CLK RST_N RANGE IREF VEXC ROT INP INN OUTP OUTN READY CALSAT
+   LCLK LRSTN LRANGE LCMP LDP5 LDP4 LDP3 LDP2 LDP1 LDP0 LDN5 LDN4 LDN3 LDN2
+   LDN1 LDN0 LREADY LCALSAT LRSEL LSEN frontend

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
Alogic_in  [LCLK LRSTN LRANGE LCMP] [dclk drstn drange dcmp] logic_in
Asar       [dclk drstn drange dcmp]
+          [ddp5 ddp4 ddp3 ddp2 ddp1 ddp0 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0
+           dready dcalsat drsel dsen] null sar_logic
Alogic_out [ddp5 ddp4 ddp3 ddp2 ddp1 ddp0 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0
+           dready dcalsat drsel dsen]
+          [LDP5 LDP4 LDP3 LDP2 LDP1 LDP0 LDN5 LDN4 LDN3 LDN2 LDN1 LDN0
+           LREADY LCALSAT LRSEL LSEN] logic_out

.model logic_in  adc_bridge (in_low={vdd/2} in_high={vdd/2})
.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                            t_rise=0.5n t_fall=0.5n)
.model sar_logic d_cosim (simulation="$ROOT/build/cosim/sar_cosim.so")
.ends bobrec
