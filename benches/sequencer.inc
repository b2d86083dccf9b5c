.subckt seq_buffer in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; buffer input stage
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; buffer input stage
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; drive of a small cell buffer
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drive of a small cell buffer
cmid mid vss 1f
.ends

.subckt seq_harness vdd vss pd retain_src boost core sample ready

* CLOCK AND RESET
* Every source starts at 0 V and moves only after t = 0, because the Icarus shim can
* lose an input value that is already set at t = 0. rst_n is pulsed high at 5 ns so that
* its falling edge resets the RTL, and is released at 136 ns, between clock edges.
vclk clk_src vss pulse(0 {vdd} 10n 2n 2n 23n 50n)
vrst rst_src vss pwl(0 0 3n 0 5n {vdd} 8n {vdd} 10n 0 135n 0 137n {vdd})
varm arm_src vss pwl(0 0 15n 0 17n {vdd})

* WAKE_CYCLES PINS
vwc5 wc5_src vss pwl(0 0 3n 0 5n {vdd*(floor(wake_cycles/32) - 2*floor(wake_cycles/64))})
vwc4 wc4_src vss pwl(0 0 3n 0 5n {vdd*(floor(wake_cycles/16) - 2*floor(wake_cycles/32))})
vwc3 wc3_src vss pwl(0 0 3n 0 5n {vdd*(floor(wake_cycles/8) - 2*floor(wake_cycles/16))})
vwc2 wc2_src vss pwl(0 0 3n 0 5n {vdd*(floor(wake_cycles/4) - 2*floor(wake_cycles/8))})
vwc1 wc1_src vss pwl(0 0 3n 0 5n {vdd*(floor(wake_cycles/2) - 2*floor(wake_cycles/4))})
vwc0 wc0_src vss pwl(0 0 3n 0 5n {vdd*(wake_cycles - 2*floor(wake_cycles/2))})

* REFRESH_ROWS PINS
vrr5 rr5_src vss pwl(0 0 3n 0 5n {vdd*(floor(refresh_rows/32) - 2*floor(refresh_rows/64))})
vrr4 rr4_src vss pwl(0 0 3n 0 5n {vdd*(floor(refresh_rows/16) - 2*floor(refresh_rows/32))})
vrr3 rr3_src vss pwl(0 0 3n 0 5n {vdd*(floor(refresh_rows/8) - 2*floor(refresh_rows/16))})
vrr2 rr2_src vss pwl(0 0 3n 0 5n {vdd*(floor(refresh_rows/4) - 2*floor(refresh_rows/8))})
vrr1 rr1_src vss pwl(0 0 3n 0 5n {vdd*(floor(refresh_rows/2) - 2*floor(refresh_rows/4))})
vrr0 rr0_src vss pwl(0 0 3n 0 5n {vdd*(refresh_rows - 2*floor(refresh_rows/2))})

* SOURCE RESISTANCE AND PIN LOAD
rclk clk_src clk 300
rrst rst_src rst_n 300
rwc5 wc5_src wc5 300
rwc4 wc4_src wc4 300
rwc3 wc3_src wc3 300
rwc2 wc2_src wc2 300
rwc1 wc1_src wc1 300
rwc0 wc0_src wc0 300
rretain retain_src retain 300
rrr5 rr5_src rr5 300
rrr4 rr4_src rr4 300
rrr3 rr3_src rr3 300
rrr2 rr2_src rr2 300
rrr1 rr1_src rr1 300
rrr0 rr0_src rr0 300
cclk clk vss 5f
crst rst_n vss 5f
cwc5 wc5 vss 5f
cwc4 wc4 vss 5f
cwc3 wc3 vss 5f
cwc2 wc2 vss 5f
cwc1 wc1 vss 5f
cwc0 wc0 vss 5f
cretain retain vss 5f
crr5 rr5 vss 5f
crr4 rr4 vss 5f
crr3 rr3 vss 5f
crr2 rr2 vss 5f
crr1 rr1 vss 5f
crr0 rr0 vss 5f

* INPUT BRIDGES
ain [clk rst_n pd arm_src wc5 wc4 wc3 wc2 wc1 wc0 retain rr5 rr4 rr3 rr2 rr1 rr0]
+ [clk_d rst_n_d pd_raw_d arm_d wc5_d wc4_d wc3_d wc2_d wc1_d wc0_d retain_d rr5_d rr4_d rr3_d rr2_d rr1_d rr0_d] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2}

* PD is held low towards the RTL until arm rises at 16 ns, after the reset pulse,
* so that a PD already high at t = 0 still reaches the RTL as an edge.
apd [pd_raw_d arm_d] pd_d seq_and
.model seq_and d_and rise_delay=1p fall_delay=1p

* SEQUENCER RTL
* Ports in declaration order, inputs then outputs. A bus is listed MSB first.
aseq [clk_d rst_n_d pd_d wc5_d wc4_d wc3_d wc2_d wc1_d wc0_d retain_d rr5_d rr4_d rr3_d rr2_d rr1_d rr0_d]
+ [boost_d core_d sample_d ready_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/roval_seq.vvp"]

* OUTPUT BRIDGES
aout [boost_d core_d sample_d ready_d] [boost_l core_l sample_l ready_l] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* OUTPUT BUFFERS
xbboost boost_l boost vdd vss seq_buffer
xbcore core_l core vdd vss seq_buffer
xbsample sample_l sample vdd vss seq_buffer
xbready ready_l ready vdd vss seq_buffer
cready ready vss 5f ; pin and route to the reader

.ends
