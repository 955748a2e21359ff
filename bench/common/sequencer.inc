* ----------------------------------------------------------------------------
* sequencer.inc   hall_seq in Icarus, driven onto stdcell buffers
* ----------------------------------------------------------------------------

.subckt seq_drive vdd_core vss clk rst_n spin_dir test_en ph1 ph2 ph3 ph4
+ rst hold chop test_sel test_pol valid

* inputs at half the core supply
ain    [%vd(clk vss) %vd(rst_n vss) %vd(spin_dir vss) %vd(test_en vss)]
+      [d_clk d_rst_n d_spin_dir d_test_en] seq_in

* Icarus sets the inputs to 0 before its processes wait on them, so a reset
* held from time zero is never seen as an edge. rst_n is therefore raised for
* the first few nanoseconds, from a tick that runs only while rst_n is low.
alow   d_low seq_low
atick  %vd(rst_n vss) d_tick seq_tick
aarm   d_low d_tick d_low d_low d_arm d_arm_b seq_arm
aseen  [d_rst_n d_arm] d_rst_seen seq_or

* sequencer, ports in declaration order
aseq   [d_clk d_rst_seen d_spin_dir d_test_en]
+      [d_ph1 d_ph2 d_ph3 d_ph4 d_rst d_hold d_chop d_test_sel d_test_pol d_valid]
+      seq_logic

* XSPICE starts every output at 0, which leaves the integrator without a DC
* path at the operating point. rst and ph1 are held at their reset values
* until the first clock edge, when Icarus has long since reset. The gates
* are given 1 ps delays, because with the default of 1 ns ph1 changed 1 ns
* after the other phases at every spin edge.
apow   d_low d_clk d_low d_low d_power d_power_b seq_arm
aprst  [d_rst d_power] d_rst_out seq_or
aprph  [d_ph1 d_power] d_ph1_out seq_or

* outputs with 2 ns edges, each through the output resistance and wire of a
* flop into its buffer. Bridges that drove the buffers directly stopped 4 of
* 46 frame runs with "timestep too small" a few ns after a spin edge.
aout   [d_ph1_out d_ph2 d_ph3 d_ph4 d_rst_out d_hold d_chop d_test_sel d_test_pol d_valid]
+      [q_ph1 q_ph2 q_ph3 q_ph4 q_rst q_hold q_chop q_test_sel q_test_pol q_valid]
+      seq_out
rqph1  q_ph1      a_ph1      1k
rqph2  q_ph2      a_ph2      1k
rqph3  q_ph3      a_ph3      1k
rqph4  q_ph4      a_ph4      1k
rqrst  q_rst      a_rst      1k
rqhold q_hold     a_hold     1k
rqchop q_chop     a_chop     1k
rqtsel q_test_sel a_test_sel 1k
rqtpol q_test_pol a_test_pol 1k
rqval  q_valid    a_valid    1k
cwph1  a_ph1      vss        5f
cwph2  a_ph2      vss        5f
cwph3  a_ph3      vss        5f
cwph4  a_ph4      vss        5f
cwrst  a_rst      vss        5f
cwhold a_hold     vss        5f
cwchop a_chop     vss        5f
cwtsel a_test_sel vss        5f
cwtpol a_test_pol vss        5f
cwval  a_valid    vss        5f

* output drivers
xbph1  ph1      a_ph1      vdd_core vss sg13g2_buf_2
xbph2  ph2      a_ph2      vdd_core vss sg13g2_buf_2
xbph3  ph3      a_ph3      vdd_core vss sg13g2_buf_2
xbph4  ph4      a_ph4      vdd_core vss sg13g2_buf_2
xbrst  rst      a_rst      vdd_core vss sg13g2_buf_2
xbhold hold     a_hold     vdd_core vss sg13g2_buf_2
xbchop chop     a_chop     vdd_core vss sg13g2_buf_2
xbtsel test_sel a_test_sel vdd_core vss sg13g2_buf_2
xbtpol test_pol a_test_pol vdd_core vss sg13g2_buf_2
xbval  valid    a_valid    vdd_core vss sg13g2_buf_2

.ends seq_drive

* The sign-off tool puts the project root in place of $ROOT. A standalone
* run needs a copy of this file with the path written out.
.model seq_logic d_cosim   simulation="ivlng" sim_args=["$ROOT/build/hall_seq.vvp"]
.model seq_in    adc_bridge in_low={vdd_core / 2} in_high={vdd_core / 2}
.model seq_out   dac_bridge out_low=0 out_high={vdd_core} t_rise=2n t_fall=2n
.model seq_low   d_pulldown
.model seq_tick  d_osc     cntl_array=[0 {vdd_core / 2}] freq_array=[100meg 1]
.model seq_arm   d_dff     ic=1
.model seq_or    d_or      rise_delay=1p fall_delay=1p
