# ============================================================================
# constraint.sdc  --  timing constraints of the DWA logic
# ============================================================================

current_design dwa

# ----------------------------------------------------------------------------
# Figures (ns)
# ----------------------------------------------------------------------------
# ckf comes from the replica comparators of flashclk. Its rise after the rise
# of ckl at the logic's clk pin is from the modulator's decision deck
# (2026-12-21): 0.430 ns at ff_cold, 0.609 tt, 0.940 ss_hot, 1.032 ss_cold.
set clk_period    6.25   ;# 160 MHz clock of the specification
set ckf_fast      0.43   ;# ckf rise after ckl rise, fast corner (ff_cold)
set ckf_slow      1.04   ;# ckf rise after ckl rise, slow corner (ss_cold, the later)
set therm_lead    0.15   ;# SR latches settle this long before ckf rises (architecture, timing)
set ck_fall_early 0.05   ;# ck fall after clk fall, tt run of the retime bench with sel moved past the edge
set ck_fall_late  0.10   ;# the same, architecture, timing
set latch_setup   0.20   ;# retiming latch setup (architecture, timing)
set latch_hold    0.00   ;# retiming latch hold: -0.04 in the tt run above, taken as zero
set dout_budget   1.25   ;# a fifth of the period for the receiver of dout, assumed
set pd_bound      3.125  ;# pd reaches every register and output within half a cycle
set clock_edge    0.10   ;# clkbuf's ck fall is 72 ps to 103 ps (20-80%) over the corners
set load_pf       0.005  ;# retiming latch pass gates and wire, as in the logic's ngspice bench
set derate        0.05   ;# the specification's derate, early and late

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name ckl -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
create_clock -name ckf -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk_flash]

# ckf's offset from ckl, the slow figure unless DWA_CKF_EDGE is "fast".
# OpenSTA takes -min and -max latencies as early and late, and would then put
# the whole spread between two edges of ckf itself, so the fast case is timed
# in a session of its own.
if {[info exists ::env(DWA_CKF_EDGE)] && $::env(DWA_CKF_EDGE) eq "fast"} {
    set_clock_latency -source $ckf_fast [get_clocks ckf]
} else {
    set_clock_latency -source $ckf_slow [get_clocks ckf]
}

set_input_transition $clock_edge [get_ports {clk clk_flash}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# therm settles therm_lead before ckf and moves again only after the
# comparators' next sample, at clk's next rise
set_input_delay -clock ckf -max [expr {$clk_period - $therm_lead}] [get_ports therm*]
set_input_delay -clock ckf -min [expr {$clk_period - $ckf_fast}] [get_ports therm*]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports therm*]

# sel is held by latches that close on ck's fall
set_output_delay -clock ckl -clock_fall -max [expr {$latch_setup - $ck_fall_early}] [get_ports sel*]
set_output_delay -clock ckl -clock_fall -min [expr {-($latch_hold + $ck_fall_late)}] [get_ports sel*]
set_load $load_pf [get_ports sel*]

# dout moves on clk's fall and is taken on its next rise
set_output_delay -clock ckl -max $dout_budget [get_ports dout*]
set_output_delay -clock ckl -min 0 [get_ports dout*]
set_load $load_pf [get_ports dout*]

# pd is asynchronous to both clocks. Its release may land in any cycle, and
# the loop settles for far longer after power-down, so it is bounded in
# delay and kept out of the hold check.
set_input_delay -clock ckl 0 [get_ports pd]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports pd]
set_max_delay $pd_bound -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]
