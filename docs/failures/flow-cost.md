# flow: the logic's flow at 1,341 CPU s, not 900

The flow bench (`python3 benches/flow.py`: flow/run.sh, the stock OpenROAD-flow-scripts
flow on ihp-sg13g2 with flow/config.mk, flow/qc_logic.sdc and the hooks in flow/, work
folder build/flow, NUM_CORES = 2, RTL and SDC of f4d241f) was to run in at most 900 CPU
s (its `cpu_s`: every child process) with every flow row still met. Three attempts
brought it from 3,621 to 1,341 CPU s with every row met; 900 was missed.

## What was seen

Run as it was (trial 0), the flow took 3,621 CPU s and 35:45 of wall time on this
machine (2,368 CPU s in the last whole CI run; other work shared the machine here).
CPU per step, from the `Elapsed time ... CPU time` line of each log:

| step | trial 0 | trial 1 | trial 2 | trial 3 |
|---|---|---|---|---|
| synthesis (1_*) | 32 | 30 | 30 | 28 |
| floorplan (2_*) | 15 | 14 | 7 | 8 |
| placement (3_*) | 107 | 116 | 60 | 69 |
| clock tree (4_1_cts) | 45 | 56 | 36 | 41 |
| global route and its repair (5_1_grt) | 388 | 264 | 165 | 199 |
| detailed route (5_2_route) | 2,932 | 2,243 | 997 | 917 |
| fill, merge, final report | 53 | 63 | 26 | 29 |
| sum of the steps | 3,572 | 2,786 | 1,321 | 1,291 |
| cpu_s (benches/flow.py) | 3,621.1 | 2,839.9 | 1,370.5 | 1,341.4 |

In trial 0 detailed routing was 82 % of the CPU: three passes that rip up and reroute
every net (the router's iterations 0 to 2; 686, 697 and 611 CPU s, leaving 2,643, 1,058
and 1,016 violations), a fourth that repairs only the violations (214 CPU s, 1 left),
and then, because repair_antennas put a diode on one net, the whole router again
(pin access and two more passes, 468 CPU s). Pin access ran three times (181 CPU s in
global routing, 212 and 248 in detailed routing). The router's time was the maze search
(perf on one pass: FlexGridGraph::search, isExpandable and expand about 77 % of the
routing part); pin access went into its pattern checks (FlexPA::genPatternsGC,
FlexGCWorker::initPA1).

## The trials (full flow runs, benches/flow.py, build/flow, 2 threads)

Every run: 0 unconstrained endpoints, derate 5 % on cells and nets early and late,
clocks 6.4 and 3.2 ns, the SDC's four uncertainties unchanged, extracted (OpenRCX) final
timing.

| trial | settings (each adds to the one before) | cpu_s | wall | route viol. | antenna viol. | derate % | setup slow ns | hold slow ns | setup fast ns | hold fast ns | cells | area um2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | as committed: CORE_UTILIZATION 40, PLACE_DENSITY 0.60 | 3,621.1 | 35:45 | 0 | 0 | 5 | 0.1386 | 0.1325 | 0.7578 | 0.1049 | 6,305 | 93,224 |
| 1 | CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1 | 2,839.9 | 26:04 | 0 | 0 | 5 | 0.113 | 0.1581 | 0.7464 | 0.0986 | 6,366 | 95,550 |
| 2 | 80 % of Metal2 held back in global routing (flow/fastroute.tcl; 30 % on the others as before); OMP_WAIT_POLICY=PASSIVE (flow/run.sh); SKIP_REPORT_METRICS = 1; no IR drop analysis (PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES empty) | 1,370.5 | 12:53 | 0 | 0 | 5 | 0.0723 | 0.1197 | 0.7438 | 0.1106 | 6,355 | 94,000 |
| 3 | CORE_UTILIZATION 35, PLACE_DENSITY 0.52 (kept) | 1,341.4 | 13:00 | 0 | 0 | 5 | 0.0886 | 0.1431 | 0.7748 | 0.1153 | 6,457 | 96,562 |

Detailed routing of trial 3: pin access 42 CPU s, rip-up passes 256, 242 and 108 CPU s
(951, 91 and 59 violations left), the repair pass 5 s (0 left); then 2 antenna
violations, so diodes on net56 and net69 (input buffers input57 and input70 of two word
bits, driving 164 and 203 um of Metal3 to rx_q[26] and rx_q[38]), pin access again
(38 s) and two more passes (94 and 85 s). Trial 2 ended the same way: diodes on net49
and net50 (input50 and input51 to rx_q[1] and rx_q[20], 151 and 121 um of Metal3),
233 CPU s after the first routing.

## Partial runs behind the settings (one thread, build/explore, not kept)

The flow to global routing, then the router's first pass alone (`detailed_route
-droute_end_iter 0`) on the global-routing result; the CPU of that pass and the
violations it left. The global-route repair's worst setup slack counts against its
0.1 ns margin (trials 2 and 3 had -0.30 ns there and ended at +0.07 and +0.09 ns).

| utilisation, density, padding, Metal2 held back | first pass CPU s | violations | global-route worst setup |
|---|---|---|---|
| 40 %, 0.60, 1 site, 30 % (trial 1) | 635 | 2,256 | -0.20 |
| 40 %, 0.72, 2 sites, 30 % | 516 | 2,222 | -0.24 |
| 30 %, 0.45, 1 site, 30 % | 431 | 1,818 | -0.48 |
| 25 %, 0.45, 2 sites, 30 % | 289 | 1,814 | -0.42 |
| 20 %, 0.35, 1 site, 30 % | 276 | 1,497 | -0.39 |
| 40 %, 0.60, 1 site, 60 % | 316 | 1,341 | -0.20 |
| 30 %, 0.45, 1 site, 60 % | 240 | 1,242 | -0.45 |
| 40 %, 0.60, 1 site, 60 % and Metal3 50 % | 299 | 1,413 | -0.30 |
| 40 %, 0.60, 1 site, 80 % (trial 2) | 222 | 1,125 | -0.30 |
| 40 %, 0.60, 1 site, 90 % | 248 | 1,199 | -0.20 |
| 40 %, 0.72, 2 sites, 80 % | 257 | 1,200 | -0.15 |
| 35 %, 0.52, 1 site, 80 % (trial 3) | 248 | 951 | -0.30 |

A denser block was slower: at 55 % (0.72, 1 site, 30 %) the first pass was at half way
after 6:12 against trial 1's 5:09 (stopped there), and pin access on a 60 % placement
took 239 CPU s against 192 at 40 %.
Pin access alone on one placement: 192 CPU s without padding, 73 with one site.
The same first pass with `-disable_via_gen` gave the same 2,256 violations in 660 CPU
s; pin access with the via in pin on Metal1 (the platform's commented-out
VIA_IN_PIN_*) failed (DRT-0073, no access point for nand4_1 pins). On one thread the
whole detailed routing of trial 2's settings took 947 CPU s against 997 on two, and
the steps before it 238 against 299: NUM_CORES = 1 would save about 8 % and double
the router's wall time, so it was left at 2. An antenna repair after global routing
with a 20 % ratio margin (a POST_GLOBAL_ROUTE_TCL hook, trial 2's settings) flagged
nothing more, and at 50 and 100 % it still flagged no net but the one already given a
diode, not net49 and net50 (not traced further), so the diode rerun stayed.

## Cause of the miss

606 CPU s of the 917 in trial 3's detailed routing are the router's first three
passes: the second and third still cost 95 and 42 % of the first although the first
left 951 violations and the second 91 (the router stops before its planned passes only
when one leaves no violation). With the cells' dense Metal1 pins (a221oi_1, a22oi_1,
mux4_1, nand4_1 and the like had violations at 63 to 100 % of their instances in trial
1's first pass; 1,762 of its 2,256 violations lay inside one cell's outline) no setting
tried here made the first pass clean. Another 217 CPU s are the rerun after the antenna
diodes, and 345 CPU s go to the steps before routing (synthesis 28, floorplan 8,
placement 69, clock tree 41, global routing with its timing repair 199). The slow setup
slack (0.07 to 0.14 ns over the trials, u_chk and reg_rdata paths) leaves little room
to cut the timing repair or to spread the cells further.

## Status

Kept: trial 3's settings (flow/config.mk, flow/fastroute.tcl, flow/run.sh). Open: 900
CPU s. Not tried: other tracks and a smaller layer adjustment than 30 % (the workplace's
notes fix them), debugging arguments of the router (DETAILED_ROUTE_ARGS,
`-no_pin_access`), another global router (`-use_cugr`). The 80 % on Metal2 sits on top
of the notes' 30 % on every layer; whoever owns those notes should say whether it
stands. Trial 0 took 1.53 times the CPU of the CI run of the same settings; how trial
3 fares in CI has not been measured.
