* ----------------------------------------------------------------------------
* control_sources.spice  control block in the loop, with kit pin drivers
* ----------------------------------------------------------------------------
* The deck sets code, code_low, mode_start, t_mode, f_clk, t_reset, t_write,
* t_clock and t_enable. The macro's pins are pd_ctrl, high_ctrl and
* trim3_ctrl to trim0_ctrl, and ready_ctrl carries ready to the radio.

* ----------------------------------------------------------------------------
* Radio and firmware
* ----------------------------------------------------------------------------
* The high setting's code is written with trim_sel high at t_write and the
* low setting's with trim_sel low 75 ns later, while en is low and the clock
* is stopped, then the clock starts and en rises. The writes end 126 ns after
* t_write, so the deck's t_clock must come later. rst_n is pulsed low from
* 10 ns rather than held low from the start, because Icarus sees no edge in a
* level that d_cosim sets before its first step, and the trim registers reset
* on the edge.
* mode holds mode_start (1 for the high setting) from time 0 and toggles at
* t_mode; a t_mode past the end of the run leaves it alone.

vrst_n    rst_n_source    0  pwl(0 {vdd} 10n {vdd} 11n 0 {t_reset} 0 {t_reset + 1n} {vdd})
vtrim_we  trim_we_source  0  pwl(0 0 {t_write} 0 {t_write + 1n} {vdd} {t_write + 50n} {vdd} {t_write + 51n} 0
+                                {t_write + 75n} 0 {t_write + 76n} {vdd} {t_write + 125n} {vdd} {t_write + 126n} 0)
vtrim_sel trim_sel_source 0  pwl(0 0 {t_write - 50n} 0 {t_write - 49n} {vdd} {t_write + 25n} {vdd} {t_write + 26n} 0)
vtrim_d3  trim_d3_source  0  pwl(0 0 {t_write - 50n} 0 {t_write - 49n} {vdd * floor(code / 8)}
+                                {t_write + 25n} {vdd * floor(code / 8)}
+                                {t_write + 26n} {vdd * floor(code_low / 8)})
vtrim_d2  trim_d2_source  0  pwl(0 0 {t_write - 50n} 0 {t_write - 49n} {vdd * (floor(code / 4) - 2 * floor(code / 8))}
+                                {t_write + 25n} {vdd * (floor(code / 4) - 2 * floor(code / 8))}
+                                {t_write + 26n} {vdd * (floor(code_low / 4) - 2 * floor(code_low / 8))})
vtrim_d1  trim_d1_source  0  pwl(0 0 {t_write - 50n} 0 {t_write - 49n} {vdd * (floor(code / 2) - 2 * floor(code / 4))}
+                                {t_write + 25n} {vdd * (floor(code / 2) - 2 * floor(code / 4))}
+                                {t_write + 26n} {vdd * (floor(code_low / 2) - 2 * floor(code_low / 4))})
vtrim_d0  trim_d0_source  0  pwl(0 0 {t_write - 50n} 0 {t_write - 49n} {vdd * (code - 2 * floor(code / 2))}
+                                {t_write + 25n} {vdd * (code - 2 * floor(code / 2))}
+                                {t_write + 26n} {vdd * (code_low - 2 * floor(code_low / 2))})
ven       en_source       0  pwl(0 0 {t_enable} 0 {t_enable + 1n} {vdd})
vmode     mode_source     0  pwl(0 {vdd * mode_start} {t_mode} {vdd * mode_start} {t_mode + 1n} {vdd * (1 - mode_start)})
vclk      clk_source      0  pulse(0 {vdd} {t_clock} 1n 1n {0.5 / f_clk - 1n} {1 / f_clk})

* source resistance and input pin load
rrst_n    rst_n_source    rst_n    1k
rtrim_we  trim_we_source  trim_we  1k
rtrim_sel trim_sel_source trim_sel 1k
rtrim_d3  trim_d3_source  trim_d3  1k
rtrim_d2  trim_d2_source  trim_d2  1k
rtrim_d1  trim_d1_source  trim_d1  1k
rtrim_d0  trim_d0_source  trim_d0  1k
ren       en_source       en       1k
rmode     mode_source     mode     1k
rclk      clk_source      clk      1k
crst_n    rst_n           0        2f
ctrim_we  trim_we         0        2f
ctrim_sel trim_sel        0        2f
ctrim_d3  trim_d3         0        2f
ctrim_d2  trim_d2         0        2f
ctrim_d1  trim_d1         0        2f
ctrim_d0  trim_d0         0        2f
cen       en              0        2f
cmode     mode            0        2f
cclk      clk             0        2f

* ----------------------------------------------------------------------------
* Control block
* ----------------------------------------------------------------------------
* One threshold at vdd/2 keeps edges from reaching Icarus as unknowns. The
* bridges' delays are cut from XSPICE's 1 ns default to a kit gate's.

ainputs  [clk rst_n en mode trim_we trim_sel trim_d3 trim_d2 trim_d1 trim_d0]
+        [clk_bit rst_n_bit en_bit mode_bit trim_we_bit trim_sel_bit trim_d3_bit trim_d2_bit trim_d1_bit trim_d0_bit]
+        logic_input
.model logic_input adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p

actrl    [clk_bit rst_n_bit en_bit mode_bit trim_we_bit trim_sel_bit trim_d3_bit trim_d2_bit trim_d1_bit trim_d0_bit]
+        [pd_n_bit high_n_bit trim3_n_bit trim2_bit trim1_bit trim0_bit ready_bit]
+        control_block
.model control_block d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/kelstack_ctrl.vvp"] delay=100p

aoutputs [pd_n_bit high_n_bit trim3_n_bit ~trim2_bit ~trim1_bit ~trim0_bit ~ready_bit]
+        [pd_n_logic high_n_logic trim3_n_logic trim2_n_logic trim1_n_logic trim0_n_logic ready_n_logic]
+        logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p

* ----------------------------------------------------------------------------
* Pin drivers on the core rail
* ----------------------------------------------------------------------------
* Every line arrives inverted, pd, high and trim3 from control_cosim and the
* rest at the bridge, so that the operating point holds the reset state. Single
* inverters drive the pins because buf_2 and inv_2 drivers (32 transistors)
* took the bench at tt from 72 s to 117 s of analysis, against 92 s here.

xpd_driver     pd_n_logic     0 0 vdd vdd  pd_ctrl     sky130_fd_sc_hd__inv_1
xhigh_driver   high_n_logic   0 0 vdd vdd  high_ctrl   sky130_fd_sc_hd__inv_1
xtrim3_driver  trim3_n_logic  0 0 vdd vdd  trim3_ctrl  sky130_fd_sc_hd__inv_1
xtrim2_driver  trim2_n_logic  0 0 vdd vdd  trim2_ctrl  sky130_fd_sc_hd__inv_1
xtrim1_driver  trim1_n_logic  0 0 vdd vdd  trim1_ctrl  sky130_fd_sc_hd__inv_1
xtrim0_driver  trim0_n_logic  0 0 vdd vdd  trim0_ctrl  sky130_fd_sc_hd__inv_1
xready_driver  ready_n_logic  0 0 vdd vdd  ready_ctrl  sky130_fd_sc_hd__inv_1

* radio input on ready
cready         ready_ctrl     0            5f
