# ----------------------------------------------------------------------------
# constraint.sdc    SAR logic timing on PH1
# ----------------------------------------------------------------------------
current_design sar

# Logic clock
# PH1 rises about 12 ns after CLK falls, once every 100 ns.
create_clock -name ph1 -period 100.0 [get_ports clk]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Comparator
# CLK falls and the strobe fires 88 ns after PH1 rises, and cmp moves at
# most 8 ns later, so it changes only between 88 ns and 96 ns of the cycle.
set_input_delay -clock ph1 -max 96.0 [get_ports cmp]
set_input_delay -clock ph1 -min 88.0 [get_ports cmp]

# DAC codes and status
# The outputs must settle within 30 ns of the PH1 edge, inside phi1.
set outputs [get_ports {dac[*] dac_n[*] ready calsat range_sel strobe_en}]
set_output_delay -clock ph1 -max 70.0 $outputs
set_output_delay -clock ph1 -min 0.0  $outputs

# Asynchronous inputs
# rst_n and range_in are asynchronous to PH1 and pass synchronisers in the
# RTL, so their ports keep only a bound on the wire to the first stage. The
# input delay just gives them a clock, and the max delay overrides it.
set asynchronous [get_ports {rst_n range_in}]
set_input_delay -clock ph1 0.0 $asynchronous
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
