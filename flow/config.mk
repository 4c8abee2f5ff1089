# config.mk: the stock OpenROAD-flow-scripts flow ($FLOW_HOME) on qc_logic, platform
# ihp-sg13g2. Used by flow/run.sh as DESIGN_CONFIG; every path is from this file's
# own folder, so the run folder (WORK_HOME) can be anywhere.
QC_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
QC_ROOT := $(patsubst %/,%,$(dir $(QC_FLOW)))

export DESIGN_NAME     = qc_logic
export DESIGN_NICKNAME = qc_logic
export PLATFORM        = ihp-sg13g2

# Full SystemVerilog (enums, functions, unpacked arrays): read by slang, built into Yosys.
export VERILOG_FILES      = $(sort $(wildcard $(QC_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(QC_FLOW)/qc_logic.sdc

# The kit's Liberty (libs.ref, 0.1.4), not the platform's older copies. Both ends
# are timed and repaired: slow 1.08 V 125 C, fast 1.32 V -40 C. Synthesis maps
# with LIB_FILES (typical).
QC_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(QC_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(QC_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(QC_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# Floorplan and placement. Synthesis of the RTL with the training port and the three
# patterns (the flow bench through `signoff sim signoff/quadcarve.toml flow`, commit
# 1cdb815, results/.../1_2_yosys.v): 616 flops (sg13g2_dfrbpq_1, 49.0 um2 each);
# routed (6_final.v): 616 flops (11 resized to dfrbpq_2) among 6,022 cells and
# 90,022 um2, fill cells aside; no route or antenna violation, slack positive at
# slow and fast (setup / hold +0.1699 / +0.1088 ns slow, +0.7662 / +0.1207 ns fast).
# With the detector enables (python3 benches/flow.py): 620 flops (7 resized) among
# 6,305 cells and 93,224 um2 at the same settings; no route or antenna violation,
# setup / hold +0.1386 / +0.1325 ns slow, +0.7578 / +0.1049 ns fast.
# Those runs had CORE_UTILIZATION 40, PLACE_DENSITY 0.60, no padding, and cost
# 3,621 CPU s here (2,368 in CI), 82 % of it in detailed routing
# (docs/failures/flow-cost.md has the trials and their figures).
# Die: 35 % core utilisation (a 521 um die). Detailed routing is cheaper on a less
# dense block: its first pass (one thread, one site of padding, 30 % of Metal2 held
# back) took 635 CPU s at 40 % and 431 CPU s at 30 %, and more when denser (55 %:
# slower still at half way); at 40 % and 35 % with the Metal2 reserve of flow/fastroute.tcl it took 222
# and 248 CPU s and left 1,125 and 951 violations. At 20 to 30 % the global-route
# repair ended 0.39 to 0.48 ns short of its 0.1 ns setup margin (u_chk and
# reg_rdata paths; -0.30 ns at 35 and 40 %, which ended at +0.09 and +0.07 ns of
# slow setup slack after extraction); those were not run to the end, and the die
# stops at 35 %. The density is just above the cells' own share of the core with
# the padding below (0.48), so the cells spread over the whole core.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.52
# One site (0.48 um) of padding each side of every cell, in global and detailed
# placement: fewer abutting cells, so the router's pin access has smaller groups to
# solve (one pin_access run on the same synthesised netlist: 192 CPU s without,
# 73 CPU s with) and Metal2 has room beside the pins.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Clock tree: the Liberty's fanout limit of 8 binds the tree too, so leaf
# clusters of 8 at most, and buffers every 50 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Repair both corners with some margin (the final extraction moves slacks a little).
export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN  = 0.05

# Tracks on the cells' grid and a 30 % layer adjustment, 80 % on Metal2
# (flow/make_tracks.tcl, flow/fastroute.tcl).
export MAKE_TRACKS   = $(QC_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(QC_FLOW)/fastroute.tcl

# Reports: the stock per-stage metrics (report_metrics: timing, power, skew, area at
# every stage) are not read by benches/flow.py, which reads the per-corner timing
# that flow/final_corners.tcl writes; the power grid's IR drop analysis in the final
# report (PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES) judges no row either.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES  =
export GND_NETS_VOLTAGES  =

# Fill without decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Extraction: the platform sets RCX_RULES (its rcx_patterns.rules, OpenRCX), so the
# stock final report extracts the routed block into results/.../6_final.spef and
# reads it back before timing. flow/final_corners.tcl stops the flow when it did not
# (no RCX_RULES, SKIP_DETAILED_ROUTE, or a missing or empty SPEF), then writes the
# per-corner timing, the parasitic annotation, the unconstrained endpoints, the
# constraints as loaded and the block's size for benches/flow.py.
export POST_FINAL_REPORT_TCL = $(QC_FLOW)/final_corners.tcl

# At most 2 threads (the machine is shared). flow/run.sh lets OpenROAD's idle
# threads sleep (OMP_WAIT_POLICY=PASSIVE).
export NUM_CORES = 2

# Last run (python3 benches/flow.py in build/flow, these settings, trial 3 of
# docs/failures/flow-cost.md): cpu_s 1341.4, wall 13:00 on 2 threads; 0 route and
# 0 antenna violations, derate 5 %, setup / hold +0.0886 / +0.1431 ns slow,
# +0.7748 / +0.1153 ns fast, 0 unconstrained endpoints; 6,457 cells, 96,562 um2.
# The 900 CPU s aimed at is missed.
