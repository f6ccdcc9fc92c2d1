# pam4tx_logic: ps and fF, as the asap7 Liberty
current_design pam4tx_logic

# clocks from clkdiv
create_clock -name ck2g -period 500 [get_ports ck2g]
create_clock -name ck1g -period 1000 [get_ports ck1g]
set_clock_transition 20 [get_clocks {ck2g ck1g}]
set_input_transition 20 [get_ports {ck2g ck1g}]
set_clock_uncertainty -setup 10 [get_clocks {ck2g ck1g}]
set_clock_uncertainty -hold 5 [get_clocks {ck2g ck1g}]

# ck1g leaves clkdiv 21 to 41 ps after ck2g at the corners and their crossings (clkdiv bench)
set_clock_latency -source -min 20 [get_clocks ck1g]
set_clock_latency -source -max 45 [get_clocks ck1g]

# tree estimates before the tree is built; propagated clocks replace them
set_clock_latency 35 [get_clocks ck2g]
set_clock_latency 80 [get_clocks ck1g]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set data_inputs [get_ports {word[*] addr[*] wdata[*] we re cmp_out}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $data_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [get_ports rstb]
set_load 7 [get_ports {d2g[*]}]
set ck1g_outputs [get_ports {rdata[*] cal_sel[*] cal_swap ladder_code[*] ckcal zpu[*] zpd[*] trim_*[*] ffe_pre[*] ffe_post[*]}]
set_load 10 $ck1g_outputs

# d2g into the 2:1 stage: launched on the ck2g fall F, captured on the fall C = F + 500 ps one whole
# cycle later. The lines must be settled by F + 400 ps (setup, 100 ps before C) and unchanged before
# F + 60 ps (hold, 60 ps after F, where the 2:1 stage captures the word before). F is the ck2g fall
# at the port, so the launch flops' tree latency is in the arrival.
set_output_delay -clock ck2g -clock_fall -max 100 [get_ports {d2g[*]}]
set_output_delay -clock ck2g -clock_fall -min -60 [get_ports {d2g[*]}]

# word source and register master launch on their own copies of ck1g, no sooner than 100 ps after
# this port's edge
set_input_delay -clock ck1g -max 300 [get_ports {word[*] addr[*] wdata[*] we re}]
set_input_delay -clock ck1g -min 100 [get_ports {word[*] addr[*] wdata[*] we re}]

# the comparator decides at a ckcal rise and the logic samples it at the fall, at least one
# ck1g cycle later, so half a cycle is a loose bound
set_input_delay -clock ck1g -max 500 [get_ports cmp_out]
set_input_delay -clock ck1g -min 100 [get_ports cmp_out]

# codes, ckcal and the read bus; the analog holds off its decisions for ckcal_half cycles
set_output_delay -clock ck1g -max 500 $ck1g_outputs
set_output_delay -clock ck1g -min 0 $ck1g_outputs

# rstb asserts asynchronously; reset_sync releases it in each clock domain
set_false_path -from [get_ports rstb]
