# olitrip

olitrip is a Tcl library of Magic layout generators for SKY130 thick-oxide primitives, and a fixed-threshold input receiver that is built only from those generators. The receiver is a slow control input for mixed-signal test chips. Its trip points stay between 0.68 V and 1.07 V while its pin supply moves from 2.0 V to 5.5 V, and it sits beside a 1.8 V logic core that shares its ground.

Each generator draws a new cell in Magic from a parameter dict and returns the SPICE subcircuit that the cell must match in LVS.

## What you need

| tool | used for |
|---|---|
| Magic | the generators, and DRC and extraction inside signoff |
| Netgen | LVS inside signoff |
| KLayout | the kit's DRC deck inside signoff |
| ngspice 45 | the testbenches |
| sky130A PDK under `$PDK_ROOT` | Magic tech file, rules and device models |
| tclsh with tcltest | the test driver |
| tcllib | its json package, which reads sign-off reports in `make bench-time` |
| `signoff` | sign-off of every cell and block |

The project needs `signoff` but does not ship it, so it must be installed on your machine (`signoff help` describes it). Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list (see Open items below). `SIGNOFF FAIL` and `SIGNOFF ERROR` fail the run.

## Building and testing

On a fresh checkout these two commands do all the set-up:

    make
    make test

`make` builds every layout and netlist from source into `build/`, with Magic cells in `build/mag`, GDS in `build/gds` and netlists in `build/netlist`. Nothing under `build/` is committed.

A cell that holds subcells (a stage, a ringed device, a block) is also flattened into `build/flat`, and its GDS is written from that flat copy. Magic grows the thick-oxide marker (HVI) of a lone area narrower than 0.84 um, but not of the same area once it joins a device's, so a thin ring's marker in its own cell disagrees with the marker of the block, and a hierarchical `gds write` leaves "parent and child disagree on CIF, layer HVI" feedback entries. `make` fails when Magic leaves any feedback entry on a cell, and prints each entry with its place in um.

`make test` runs the tcltest suite through `tclsh tests/run.tcl`. The driver starts each `tests/*.test` file in its own Magic process and run folder (`build/tests/NAME`), as many at once as the machine has cores (set `OLITRIP_JOBS` to change that), and ends with the line `N passed, N failed`. A set-up error, such as an unset `PDK_ROOT` or a missing `signoff/pending`, is no test result, so the driver prints it and exits 2 without a count. `make test` then runs the guard-ring check on the ringed block and the ringed stages (see Checking the guard rings) and `signoff run` on `signoff/primitives.toml` and on `signoff/receiver.toml`, each of them whole, then the worst-point check on the receiver's values (see Checking the worst points), the threshold study and last the falling delay against its hand estimate. `signoff/primitives.toml` must end in `SIGNOFF PASS`. The receiver run ends in `SIGNOFF OPEN` for now, because the receiver has no layout yet. The report of each run is written to `build/signoff/NAME/report.json`.

`make crossings` runs the short benches of the primitive cells and every bench of the receiver once more at the crossing corners, where process, temperature, supply and the passives move against each other, with two ngspice runs at a time. It holds the receiver's figures to the receiver's limits and fails when one misses. It is not part of CI and needs the extraction of a `make test` run. Its figures are recorded in `doc/crossings.rst`.

CI runs `.ci/run`. It updates the Debian package lists and installs the packages that it uses (make, patch, tcl, tcl8.6, tcllib, gnuplot-nox and time), checks that Magic, Netgen, ngspice, KLayout and signoff are on the path, runs `make test` with an empty HOME and prints `signoff/pending`. The bench-time tests need `/usr/bin/time` from the time package and the json package of tcllib, which reads sign-off reports.

If you run ngspice on the kit models yourself, outside signoff, put `set ngbehavior=hsa` and `set num_threads=1` in a `.spiceinit` beside the deck. Do not give a `.param` the name of a BSIM model parameter, because names such as `ln` and `wn` break the kit's MOS models with undefined-parameter errors.

### Bench run time

`make bench-time` measures what the benches of sign-off cost and projects that cost onto a CI machine with two cores. Run it after `make test` and `make parts-extracted` (see The receiver), because it reads the run folders that the last `signoff run` of `primitives` and `receiver` left in `build/signoff/NAME`, and the receiver's extracted parts. It counts the run folders of each bench under `spec/`, and the fault runs under `faults/` with their bench. It then runs the first, middle and last folder of each bench, in dictionary order, once more and one at a time. Each of these runs is made in a copy under `build/bench_time` with `set ngbehavior=hsa` and `set num_threads=1` in its `.spiceinit`, and the user CPU seconds of ngspice are read from `/usr/bin/time` (Debian package `time`). When signoff ran a post script after the deck, as it does for the stress bench, the command that it wrote to the run folder's `post.log.cmd` runs again from the same folder, with `SIGNOFF_DIR` set to the copy, and its user CPU seconds are added to those of ngspice. The total of a bench costs every run at the mean of its sample, and the projection of the bench time is the sum over all benches divided by two. To read the run folders of another checkout, copy them and pass `BENCH_RUNS=DIR`.

Each sampled run of the receiver is timed a second time with the copy's `cells.spice` replaced by `build/parts_extracted/olitrip_receiver.spice`. The models must be loaded by `run.sp`, which must include `cells.spice`. A folder that breaks either rule stops the target, and so does a `cells.spice` that loads models of its own, because they would be lost with it.

The target then projects the receiver's CI on two cores as it will be once the layout exists, once with the receiver's benches timed on the schematic and once on the extracted parts. Both projections add what the layout brings with it. Nothing of that exists yet, so each addition is an estimate in CPU seconds, printed as an estimate with its source:

| addition | estimate | read from |
|---|---|---|
| drc | the wall seconds of the drc check of the last primitives run | `build/signoff/primitives/report.json` |
| lvs_extraction | the CPU seconds of `signoff extract` on the parts | `build/parts_extracted/times.txt` |
| fault_rebuilds | the drawing and the extraction of the parts, once for each receiver fault of the last run | `build/parts_extracted/times.txt` and `build/signoff/receiver/faults` |
| bounce_bench | the runs of the bounce_shift row, each at the 10 CPU s budget of a bounce run | the corners and the row in `signoff/receiver.limits.toml` |
| startup_bench | three VDD ramps and two input levels at each corner, each at the 3 CPU s budget of a bench run | the corners in `signoff/receiver.limits.toml` |

The projection on the extracted parts must stay within 45 minutes. The tcltest suite and the primitives run are in neither projection. The counts, times and estimates of every timing are written to `build/bench_time/timing.txt` in the form that `--given` reads, so you can print the tables again without any run:

    tclsh analysis/bench_time.tcl --given build/bench_time/timing.txt

Every bench run must take less than 3 CPU seconds on the extracted netlist (the bounce run less than 10), and the largest run of each sample, on the schematic and on the extracted parts, is judged against that budget. The target exits 1 when a bench is over its budget or the receiver's CI on the extracted parts is over 45 minutes. It stops with exit 2 when sign-off has not run or did not finish, when a run folder has no `run.sp`, when ngspice prints an error, when neither the deck nor its post script prints a figure, when a post script fails or its command in `post.log.cmd` cannot be read, when a time cannot be read, and when the extracted netlist, the times of `make parts-extracted`, the primitives report or the bounce row is missing or cannot be read.

The tables below were printed on 2026-12-26 by `make bench-time`, which read the folders of `make test` at commit 8e1f19d. The machine was otherwise idle, but a single time still moved by up to a third between two timings of the same folders that day (the largest trip run on the extracted parts was 10.59 s in the first and 13.30 s in the second, which is printed here).

| configuration | bench | runs | fault runs | mean CPU s | largest CPU s | total CPU s | budget |
|---|---|---|---|---|---|---|---|
| primitives | inverter | 6 | 3 | 2.93 | 4.82 | 26.3 | over |
| primitives | mimcap | 3 | 0 | 0.39 | 0.41 | 1.2 | under |
| primitives | mos | 3 | 3 | 0.57 | 0.72 | 3.4 | under |
| primitives | resarray | 3 | 3 | 0.52 | 0.55 | 3.1 | under |
| primitives | schmitt | 6 | 0 | 2.24 | 2.31 | 13.4 | under |
| primitives | stack | 3 | 3 | 0.45 | 0.49 | 2.7 | under |
| receiver | delay | 321 | 0 | 1.38 | 1.79 | 441.9 | under |
| receiver | iq | 241 | 0 | 0.67 | 0.71 | 162.3 | under |
| receiver | noise | 401 | 0 | 2.22 | 2.65 | 891.6 | under |
| receiver | stress | 81 | 1 | 3.04 | 3.17 | 249.6 | over |
| receiver | trip | 561 | 3 | 5.41 | 6.73 | 3053.1 | over |

The same receiver runs on the extracted parts:

| bench | runs | fault runs | mean CPU s | largest CPU s | total CPU s | budget |
|---|---|---|---|---|---|---|
| delay | 321 | 0 | 2.75 | 3.08 | 882.8 | over |
| iq | 241 | 0 | 0.94 | 0.99 | 226.5 | under |
| noise | 401 | 0 | 3.21 | 4.13 | 1287.2 | over |
| stress | 81 | 1 | 5.33 | 7.14 | 437.3 | over |
| trip | 561 | 3 | 9.66 | 13.30 | 5448.2 | over |

The projected bench time of the whole sign-off on two cores is 40.4 minutes. With the estimates for the layout (10.3 CPU s of DRC, 25.0 s of extraction, 106.2 s of fault rebuilds, 360 s of bounce runs and 162 s of start-up runs), the receiver's CI projects to 45.5 minutes on two cores with its benches timed on the schematic and to 74.5 minutes on the extracted parts, over the 45-minute limit. This machine ran the trip bench 2.6 times as slow as the one of the earlier timing at commit 641f4f4 (mean 5.41 s against 2.07 s on the schematic), where the receiver's CI projected to 27.6 minutes on the extracted parts and only the trip bench was over its budget there (4.33 s). The record of each timing is kept in `tests/cases/benchtime/` (`recorded_641f4f4.txt` and `recorded_8e1f19d.txt`), and the tests `benchtime-recorded` and `benchtime-recorded-8e1f19d` hold them to the budget. Both fail and stand as listed misses on `signoff/pending`, and `doc/receiver.rst` gives the attempts that made the trip and stress benches cheaper. A timed `.ci/run` on a clean clone at commit 385316b, held to two cores with `taskset` and with an empty HOME, took 18.7 minutes on 2026-12-25, of which the receiver's spec check took 14.9 minutes beside the 13.6 minutes of bench time that the timing at 641f4f4 projected for the whole sign-off on the schematic. The same timed run at commit 7c157ab, with the stress bench added and on a slower machine, took 45.8 minutes on 2026-12-26 and exited 0, of which the receiver's spec check took 35.9 minutes. On that machine one trip run of commit 4dc6460 at tt, 25 C, 3.7 V took 4.84 CPU s with one ngspice thread, against the 2.07 s mean of the timing at 641f4f4, and the same run of commit 7c157ab took 4.01 s, so most of the difference is the machine's. The same timed run at commit 49e817c, on the machine of the timing at 8e1f19d, took 54.6 minutes on 2026-12-26 and exited 0, of which the receiver's spec check took 44.6 minutes; an all-core `.ci/run` on the other six cores shared the machine for its first 25 minutes. That clone had no locked files beside it, so signoff's lock check gave N/A there; `signoff lock` was run on its own in another clean clone of the same commit with the locked files beside it, and passed.

## Drawing a cell

Start Magic with the kit's rc file:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

Then add your checkout to the package path, load the package and call a generator. You can type these lines at Magic's prompt or paste them into its batch input:

    lappend auto_path /path/to/olitrip-checkout
    package require olitrip
    set netlist [olitrip::mos my_nmos {device nfet_g5v0d10v5 w 1.25 l 1 nf 4}]
    puts $netlist

The call draws the cell `my_nmos`, leaves it open as the edit cell and returns its subcircuit, which `puts` prints:

    * my_nmos, written by the olitrip generator
    .subckt my_nmos D G S B
    XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1.25
    XM2 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1.25
    XM3 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1.25
    XM4 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1.25
    .ends my_nmos

Save the cell, write its GDS and write its netlist into the current folder with:

    set netlist [olitrip::mos my_nmos {device nfet_g5v0d10v5 w 1.25 l 1 nf 4}]
    save my_nmos
    gds write my_nmos
    olitrip::write_netlist my_nmos.spice $netlist

The netlist is written from the parameters and is never extracted from the layout, so LVS compares the drawing with what you asked for. The examples in the sections below assume that the first two lines above have run.

The inverter and schmitt cells hold their devices as subcells. `save` writes only the edit cell, so a saved stage cannot be read back without its children. Write the stage and every child with `writeall force`, naming the cells, as the inverter and schmitt examples show. Without names, `writeall force` also tries Magic's unnamed start-up cell and prints an error for it.

A bad parameter stops the generator before anything is drawn, with an error of one line that names the generator and the parameter. This covers an unknown key, a value outside its limits, a length off the 5 nm grid, a device that the kit lacks and a value that is not a plain decimal number. A length is read only when it is written as digits with at most one point and an optional exponent (such as `2`, `0.42` or `1.5e1`), and a count only when it is digits alone. Leading zeros are dropped, so `010` is ten, while `0x10`, `Inf`, `NaN` and a list are refused. An empty value is refused too, except for a key whose default is worked out from other keys (l of mos, l1, w2 and l2 of stack, dummy_units of resarray, width and pitch of guardring), which then takes that default. A minus sign is accepted only in a guardring box. Every limit is printed in one format, with the device when the limit is the device's own:

    mos: parameter l = 0.15 um is below the minimum of 0.5 um for nfet_g5v0d10v5
    mos: parameter nf = 65 is above the maximum of 64

A value inside a list parameter is named by its place, as in `resarray: parameter segments (segment 1) = 0 is below the minimum of 1`. The upper limits of lengths and counts are the project's own, chosen so that every cell can be drawn clean and checked in reasonable time, and `olitrip/rules.tcl` gives the reason for each.

A generator also refuses to draw when Magic has not loaded the sky130A tech, or when the cell name is already used as a subcell by another cell, since Magic cannot delete such a cell and would paint over it. Drawing an inverter or a Schmitt trigger again under its own name redraws its device cells as well.

All lengths are in um.

### mos

mos draws a multi-finger transistor with a gate strap, source and drain straps, and its own body tap.

| parameter | values | default | meaning |
|---|---|---|---|
| device | nfet_g5v0d10v5, pfet_g5v0d10v5 (nfet_01v8 and pfet_01v8 for the core side) | nfet_g5v0d10v5 | kit device, without the `sky130_fd_pr__` prefix |
| w | 0.42 to 14 | 1.0 | width of one finger |
| l | 0.5 to 20 for thick oxide, 0.15 to 20 for core devices | the minimum of the device | gate length |
| nf | 1 to 64 | 1 | number of fingers (total width is nf times w) |

| port | layer | connects to |
|---|---|---|
| D | met2 | drain strap |
| G | met1 | gate strap |
| S | met1 | source strap |
| B | met1 | body tap (p+ tap for NMOS, n-well tap for PMOS) |

The tap is drawn in every cell because Magic's full rule deck flags a diffusion with no tap nearby. B is not joined to S inside the cell, so you connect it where the cell is placed. A PMOS and its tap share one n-well, which is B. A lone mos cell has no guard ring. In a block, rings are drawn around device groups with the guardring generator.

### resarray

resarray draws a row of res_xhigh_po or res_high_po segments of one width, each a whole number of unit lengths, with two dummy segments at each end. Both ends of a dummy segment are tied to VSS. Every segment end sits on a met1 pad, and the series links and metal-option straps are all on met2. A threshold can therefore be retuned by one met2 change.

| parameter | values | default | meaning |
|---|---|---|---|
| device | res_xhigh_po_W or res_high_po_W, with W one of 0p35, 0p69, 1p41, 2p85, 5p73 | res_xhigh_po_0p35 | kit device, without the `sky130_fd_pr__` prefix; the suffix gives the width |
| unit | 0.51 to 10, on the 5 nm grid | 2.0 | length of one unit, as the model length L |
| segments | 1 to 64 whole counts, each 1 to 64 | {4 4} | length of each segment in units, from left to right |
| taps | name and node pairs, at least two | {A 0 B end} | port names and the nodes that they sit on |
| bypass | segment indices | none | segments whose two ends are strapped together on met2 |
| dummy_units | a whole count, 1 to 64 | the length of the end segment beside it | length of the four dummies in units |

Segment i runs from node i to node i + 1, counting from 0, so an array of N segments has nodes 0 to N, and `end` stands for node N. The unit minimum is 0.51 um rather than the kit's 0.5 um, because a 0.5 um device draws a 0.34 um body, which Magic's poly.1a width rule flags. Two taps may not land on one net, whether they share a node or a bypass strap joins them.

| port | layer | connects to |
|---|---|---|
| each name in taps | met2 | the segment end of its node |
| VSS | met1 | the p+ substrate tap and both ends of every dummy |

An R0 option chain with one coarse segment beside four fine ones, tapped after the coarse segment, is drawn with:

    olitrip::resarray r0_chain {device res_xhigh_po_0p35 unit 1 segments {16 2 2 2 2} taps {A 0 C 1 B end}}

The netlist gives each segment as one kit device with its model length, and the four dummies with both ends on VSS. A bypassed segment stays in the netlist with both ends on one net, so LVS sees the strap. To move a trim, change bypass or taps. Only the met2 straps and links change in the layout, so a metal-option change in silicon is a single met2 mask.

Every column is drawn as tall as the tallest one, and the extra height goes into its top head. Magic has no drawing layer for the RPM and URPM implants and grows them from the resistor bodies and their heads, so columns of unequal height gave the implant steps, and the kit's KLayout deck flagged a step narrower than 1.27 um (rpm.1a and urpm.1a). Equal columns give one implant rectangle over the whole array, whatever the segment lengths. The body alone sets the model length, so the netlist and every resistance are unchanged. Note that the longer heads carry li and contact slots, which add capacitance to the nodes of short segments that stand beside a long one. signoff extracted the wiring capacitance below with each head on its own body (`signoff run signoff/primitives.toml --only pex` at commit b92f0c2) and with every head run up to the top (the whole run at commit 5d633ec).

| cell | heads on their own bodies | heads up to the top |
|---|---|---|
| olitrip_res_xhigh_eight | 9.185 fF | 9.185 fF |
| olitrip_res_high_0p69 | 4.390 fF | 4.735 fF |
| olitrip_res_coarse_fine | 7.342 fF | 15.77 fF |

The bench `benches/resarray.sp` drives every pair of taps of each signed-off array beside a chain of the kit devices that lie between them, and its rows in `signoff/primitives.toml` hold the ratio of the two currents within 1%. Two of the arrays keep sets that the KLayout deck flagged before the heads were run up to the top: `olitrip_res_high_notch` (res_high_po_0p69, unit 2.675, segments {3 6 4}, segment 2 bypassed) and `olitrip_res_xhigh_notch` (res_xhigh_po_0p35, unit 2, segments {1 4 2}). `tests/resarray.test` draws these and three further flagged sets, writes each as CIF and checks that its implant is exactly one rectangle.

### stack

stack draws two thick-oxide devices in series on one diffusion. The node between the two gates is bare diffusion with no contact. Device 1 sits at the drain and device 2 at the source. Each finger is one series pair with its own middle node, and the fingers alternate in direction so that the contact columns run D, S, D and so on. Sources are strapped on met1 below the diffusion and drains on met2 through the middle, with the body tap below, as in mos.

| parameter | values | default | meaning |
|---|---|---|---|
| device | nfet_g5v0d10v5, pfet_g5v0d10v5 | nfet_g5v0d10v5 | kit device |
| w1 | 0.42 to 14 | 1.0 | width of device 1, per finger |
| l1 | 0.5 to 20 | 0.5 | gate length of device 1 |
| w2 | 0.42 to 14 | w1 | width of device 2, per finger |
| l2 | 0.5 to 20 | l1 | gate length of device 2 |
| nf | 1 to 64 | 1 | number of series pairs |
| gates | separate, tied | separate | two gate ports, or one |

| port | layer | connects to |
|---|---|---|
| D | met2 | drain of device 1 in every finger |
| G1, G2 (separate gates) | met1 | gate straps of device 1 (the lower strap) and device 2 (the upper one) |
| G (tied gates) | met1 | every gate |
| S | met1 | source of device 2 in every finger |
| B | met1 | body tap (the n-well for a PMOS) |

When the two widths differ, the middle node is drawn 0.325 um long instead of 0.25 um (poly.7 + poly.4), so the wider diffusion stops 0.075 um short of the narrower gate.

A pair of long-channel NMOS devices with tied gates, two fingers wide, is drawn with:

    olitrip::stack my_pair {device nfet_g5v0d10v5 w1 1 l1 2 nf 2 gates tied}

The bench `benches/stack.sp` holds each signed-off stack at 1.5 V on its gates and drain beside two kit devices in series per finger of the same sizes, and its rows in `signoff/primitives.toml` hold the ratio of the two currents close to one. The ratio was 1.000 for every stack at every corner in the signoff run of 2026-12-25 (commit e34f3af), while a stack of half or twice the width gives 0.5 or 2 (see `tests/stack.test` and the fault `bench_stack_half_width`).

### mimcap

mimcap draws one sky130_fd_pr__cap_mim_m3_1 plate, w wide in x and l long in y, with its met3 bottom plate reaching 0.14 um past the capm (capm.3) and its top plate brought up to met4 through a via3 array.

| parameter | values | default | meaning |
|---|---|---|---|
| device | cap_mim_m3_1 | cap_mim_m3_1 | kit device |
| w | 2 to 30 | 2.0 | plate width in x |
| l | 2 to 30 | 2.0 | plate length in y |

| port | layer | connects to |
|---|---|---|
| TOP | met4 | top plate, the first pin of the kit model |
| BOT | met3 | bottom plate |

The size range is the kit device's own (wmin to wmax in sky130A.tcl), which is narrower than Magic's capm.1. The cell's FIXED_BBOX property lies 1.34 um outside the plate on every side (capm.11), and Magic writes it to GDS as the boundary layer 235/4. Other met3 may come up to that box, and a BOT wire may cross it to reach the rim. Note that `olitrip::bbox` and `select top cell` report the painted extent in a live session, which lies 1.2 um inside the box, so place a MIM cell by its property. The model gives C = 2 fF/um2 × (w + 0.15)(l + 0.15) at tt, so a 22.2 um square plate gives 999 fF. The extracted cell reads 4 to 5% higher, because Magic also extracts the met4 to met3 coupling over the plate.

A plate of about 206 fF at tt is drawn and saved with:

    olitrip::mimcap my_cap {w 10 l 10}
    save my_cap

### inverter

inverter places two mos cells as subcells, with the NMOS at the bottom and its tap on VSS, and the PMOS turned upside down above it with its tap on VDD, so that the gate straps face each other across a channel. Each body is tied to its rail inside the cell. The returned netlist is hierarchical, with the subcells NAME_n and NAME_p.

| parameter | values | default | meaning |
|---|---|---|---|
| nmos, pmos | nfet_g5v0d10v5, pfet_g5v0d10v5 | the same | kit devices |
| wn, wp | 0.42 to 14 | 1.0, 2.0 | finger width of the NMOS and the PMOS |
| ln, lp | 0.5 to 20 | 0.5 | gate lengths |
| nfn, nfp | 1 to 64 | 1 | fingers of each side |
| rings | a list of nmos and pmos, each at most once | {} | guard rings to draw (see below) |

| port | layer | connects to |
|---|---|---|
| A | met1, or met2 in a ringed stage | both gate straps |
| Y | met2 | both drains |
| VDD | met1 | PMOS tap rail and source |
| VSS | met1 | NMOS tap rail and source |

A stage with a PMOS three times as wide as its NMOS is drawn, and saved with both of its device cells, with:

    olitrip::inverter my_inv {wn 1 wp 3}
    writeall force my_inv my_inv_n my_inv_p

#### Guard rings

With `rings {nmos pmos}` the stage gets a p+ ring on VSS round its NMOS and an n-well ring on VDD round its PMOS. Both are drawn by the guardring generator with its default width and pitch, as the subcells NAME_nring and NAME_pring, and each ring box stays 0.40 um (`ring_to_device`) clear of its device cell and of the via landing on the gate strap. The PMOS moves up until both rings fit between the rows, with the n-tap of the n-well ring 0.76 um from the p+ ring (difftap.20 in Magic's deck). Each body tap is strapped to its ring on metal1. A and Y cross the rings on metal2, with a via1 on each gate strap, so no metal1 crosses a ring. A gate that lies closer to the output column than m2.2 allows lands a little to its left.

You can also ask for one ring alone (`rings nmos` or `rings pmos`), which is how a fault leaves out one ring of one stage. A ring name other than nmos and pmos, a name given twice or a value that is not a Tcl list is refused:

    inverter: parameter rings = 'nwell' is not one of: nmos, pmos
    inverter: parameter rings = 'pmos pmos' names pmos twice

Each ring adds an instance and its empty subcircuit to the netlist, the NMOS ring first (X3 VSS NAME_nring and X4 VDD NAME_pring when both are drawn), so that LVS compares the tie of each ring. The device lines stay as they are.

A ringed stage with the balanced sizes is drawn, and saved with its device and ring cells, with:

    olitrip::inverter my_ringed_inv {wn 1 wp 3 rings {nmos pmos}}
    writeall force my_ringed_inv {*}[cellname list children my_ringed_inv]

The p+ ring reaches 0.63 um past its device cell and the n-well ring, with its well, 0.90 um past its own, and the channel between the rows widens, so a small stage pays most. The areas below are the LVS area figures of `signoff run signoff/primitives.toml` at commit 50204c4, for the signed-off sets with and without rings.

| sizes | plain (um2) | ringed (um2) | ringed / plain |
|---|---|---|---|
| balanced (wn 1, wp 3) | 13.1 | 38.3 | 2.9 |
| skew_high (wn 0.42, ln 2, wp 4, nfp 2) | 30.9 | 60.8 | 2.0 |
| strong (wn 2, nfn 4, wp 6, nfp 4) | 47.1 | 87.1 | 1.9 |

### schmitt

schmitt draws the usual six-transistor Schmitt trigger from mos cells. Two NMOS in series (MN1, MN2) and two PMOS in series (MP1, MP2) form the input stacks. The feedback NMOS MN3 runs from VDD to the NMOS middle node mid_n and the feedback PMOS MP3 from VSS to mid_p, both gated by Y. The subcells are NAME_nin, NAME_nfb, NAME_pin and NAME_pfb.

| parameter | values | default | meaning |
|---|---|---|---|
| nmos, pmos | as for inverter | | kit devices |
| wn, ln, nfn | w 0.42 to 14, l 0.5 to 20, nf 1 to 64 | 1.0, 0.5, 1 | each NMOS input device |
| wp, lp, nfp | as above | 2.0, 0.5, 1 | each PMOS input device |
| wn_fb, ln_fb, nfn_fb | as above | 1.0, 0.5, 1 | the feedback NMOS MN3 |
| wp_fb, lp_fb, nfp_fb | as above | 1.0, 0.5, 1 | the feedback PMOS MP3 |
| rings | as for inverter | {} | guard rings to draw (see below) |

The ports are those of the inverter. In addition, Y reaches both feedback gates through via1, VDD carries the MN3 drain and VSS the MP3 drain.

A trigger with doubled feedback devices is drawn, and saved with its four device cells, with:

    olitrip::schmitt my_trigger {wn 1 wp 2 wn_fb 1 nfn_fb 2 wp_fb 2 nfp_fb 2}
    writeall force my_trigger {*}[cellname list children my_trigger]

#### Guard rings

`rings` works as for the inverter, with one p+ ring round the NMOS row and one n-well ring round the PMOS row, and the ring instances XR1 VSS NAME_nring and XR2 VDD NAME_pring. One ring round a whole row would leave the outer devices of a wide trigger more than 5 um from its far side, where the ring check no longer counts it as their ring. A ringed row therefore also gets a bar of the ring's tap between every two slots, joined to the ring's bottom and top sides, so that each device sits in a ring cell of its own. The slots move apart for the bars. Each bar keeps 0.40 um from the cells and landings beside it, and the NMOS diffusions on both sides of a p+ bar stay 1.07 um apart, because Magic cuts the bar out of their joined tip implant (HVNTM) and a narrower gap fails hvntm.2.

The nets that crossed the slot gaps on metal1 cross the bars on metal2 instead. The stack nodes mid_n and mid_p run beside the source straps, and the input gates of a row are joined through via1. In a ringed PMOS row the input first passes under the output column on metal1. In the channel between the rows the output runs on metal1, under the input, because both nets cross the rings on metal2.

A ringed trigger with doubled feedback devices is drawn, and saved with its device and ring cells, with:

    olitrip::schmitt my_ringed_trigger {wn 1 wp 2 wn_fb 1 nfn_fb 2 wp_fb 2 nfp_fb 2 rings {nmos pmos}}
    writeall force my_ringed_trigger {*}[cellname list children my_ringed_trigger]

The bars and the wider channel cost more than the rings of an inverter. The areas come from the same signoff run at commit 50204c4.

| sizes | plain (um2) | ringed (um2) | ringed / plain |
|---|---|---|---|
| small (wn 0.42, wp 0.84, wn_fb 0.42, wp_fb 0.42) | 27.7 | 76.1 | 2.7 |
| wide (wn 1, wp 2, wn_fb 1, nfn_fb 2, wp_fb 2, nfp_fb 2) | 47.8 | 107.7 | 2.3 |
| narrow (wn 1, wp 2, wn_fb 0.42, ln_fb 1, wp_fb 0.42, lp_fb 1) | 44.0 | 102.1 | 2.3 |

### Stage figures

The short benches `benches/inverter.sp` and `benches/schmitt.sp` measure the switching threshold of each inverter set and the rising and falling thresholds and hysteresis of each Schmitt set. They run at the three corners at VDD 2.0 V and 5.5 V, on the extracted layouts, and every row of `signoff/primitives.toml` that they feed gates the run. The inverter rows hold each threshold as a share of VDD, with one window at 2.0 V and another at 5.5 V. The skewed stage is also held to its shift from the balanced stage, which the bench measures in the same run, because near 2.0 V both devices run close to threshold and its share overlaps that of the balanced stage. The windows and their reasons are given beside the rows.

The Schmitt bench ramps the input up and down over 200 us and prints an error line, which voids the run, when the output does not switch exactly once on each ramp. The figures below were printed by the `signoff run signoff/primitives.toml` of 2026-12-25 at commit e34f3af.

| cell | figure | tt 2.0 V | tt 5.5 V | ss 2.0 V | ss 5.5 V | ff 2.0 V | ff 5.5 V |
|---|---|---|---|---|---|---|---|
| olitrip_inv_balanced | threshold (% of VDD) | 47.06 | 52.38 | 46.35 | 52.22 | 47.92 | 52.97 |
| olitrip_inv_skew_high | threshold (% of VDD) | 54.71 | 75.11 | 49.86 | 72.69 | 60.18 | 77.44 |
| olitrip_inv_skew_high | shift from balanced (mV) | 153 | 1250 | 70 | 1126 | 245 | 1346 |
| olitrip_inv_strong | threshold (% of VDD) | 46.70 | 53.08 | 45.83 | 52.58 | 47.81 | 53.95 |
| olitrip_schmitt_small | rising / falling (V) | 1.273 / 0.706 | 3.293 / 2.177 | 1.301 / 0.651 | 3.328 / 2.151 | 1.275 / 0.743 | 3.264 / 2.207 |
| olitrip_schmitt_small | hysteresis (mV) | 567 | 1116 | 650 | 1177 | 532 | 1057 |
| olitrip_schmitt_wide | rising / falling (V) | 1.327 / 0.585 | 3.874 / 1.573 | 1.390 / 0.532 | 3.931 / 1.529 | 1.344 / 0.596 | 3.830 / 1.601 |
| olitrip_schmitt_wide | hysteresis (mV) | 742 | 2301 | 858 | 2402 | 748 | 2230 |
| olitrip_schmitt_narrow | rising / falling (V) | 1.099 / 0.854 | 2.633 / 2.492 | 1.150 / 0.765 | 2.645 / 2.470 | 1.053 / 0.901 | 2.638 / 2.509 |
| olitrip_schmitt_narrow | hysteresis (mV) | 245 | 141 | 385 | 175 | 152 | 130 |

A balanced stage in place of the skewed one falls below the skewed stage's 5.5 V window and gives a shift of zero, which `tests/inverter.test` checks on a stand-in netlist. Halving the ramp rate at tt moved the thresholds of the wide Schmitt set at 2.0 V by about 4 mV and every other figure by 1.5 mV or less, and that lag is left in the figures.

The ringed sets (olitrip_inv_ringed_balanced, and so on for each plain set) stand in the same benches beside their plain twins and hold the twins' windows. In the signoff run at commit 50204c4 and in the crossing run of the two benches at that commit (`tclsh analysis/crossings.tcl primitives inverter schmitt`), every ringed inverter threshold equalled its twin's. The ringed Schmitt thresholds moved by up to 6 mV and their hysteresis by up to 10 mV, because the rings and crossings add wiring capacitance and so ramp lag (15.4 fF against 7.2 fF for the small set). The ringed narrow set comes closest to its window, with 389.2 mV of hysteresis at ss, -40 C and 2.0 V against a maximum of 400 mV.

Four faults in `signoff/primitives.toml` show that the rows can tell a wrong cell from a right one. Each patch rebuilds one cell from wrong parameters, so its layout and schematic still agree in LVS, and signoff checks that the named row then fails. The wrong cells are olitrip_res_xhigh_eight with its tap M moved by one node, olitrip_nmos_w5_l1 and olitrip_stack_nmos_long at half their width, and olitrip_inv_skew_high with the balanced sizes.

### guardring

guardring draws a closed ring around a clear box. A p+ ring (kind pplus) is mvpsubdiff in the substrate and is tied to VSS. An n-well ring (kind nwell) is mvnsubdiff with n-well under the ring and over the whole box, so a PMOS cell placed inside the box shares that well, and the ring is tied to the well's net (VDD in the pin domain, VCCD in the core domain). Each ring carries licon and mcon squares at the given pitch along every side, with li and metal1 running round the whole ring.

| parameter | values | default | meaning |
|---|---|---|---|
| kind | pplus, nwell | pplus | p+ ring in the substrate, or n-tap ring in n-well |
| box | {x0 y0 x1 y1}, each coordinate -1000 to 1000, each side 0.27 to 300 and a metal1 hole of at least 0.14 um2 | {0 0 2 2} | clear area inside the ring, on whose edge the ring's inner diffusion edge lies |
| width | 0.17 to 2 | 0.23 for pplus, 0.17 for nwell | diffusion width of the ring |
| pitch | 0.36 to 1.0 | 0.36 | pitch of the licon and mcon squares along each side |
| net | a letter followed by letters, digits or underscores | VSS for pplus, VDD for nwell | name of the one port |

| port | layer | connects to |
|---|---|---|
| the net | met1 | the whole ring |

The width minimum is the 0.17 um licon that the tap must hold, since Magic applies only difftap.1 (0.15 um) to a thick-oxide tap. A p+ ring narrower than 0.23 um is clean only where a device's thick-oxide area joins its marker. Alone, Magic's output gives it an HVI marker of 0.54 um on one side, under the 0.6 um of hvi.1 in the kit's KLayout deck (a 0.17 um ring round an 8 um box fails, a 0.23 um ring passes). The p+ default is therefore 0.23 um. The pitch minimum of 0.36 um is set by the mcon spacing (ct.2), because the mcons sit at the licon pitch. The maximum of 1.0 um keeps every contact gap under the 1.0 um that the ring check accepts. An n-well ring's well reaches 0.33 um past the outer edge of its diffusion (difftap.19).

An n-well ring on VDD around a 4 um by 3 um box, with 0.5 um contact pitch, is drawn with:

    olitrip::guardring my_well_ring {kind nwell box {0 0 4 3} pitch 0.5 net VDD}

The netlist of a ring is a subcircuit with its one port and no devices. signoff refuses LVS of a cell whose schematic holds no device, so each signed-off ring set is a ringed device, built by `cells/ringed_device.tcl`. A mos cell sits in the middle of the ring, and its body tap is strapped to the ring on metal1, so LVS compares the ring's tie to the body. A box too small for the device grows from its lower left corner to the smallest that keeps 0.40 um between the device and the ring on every side (`ring_to_device` in `olitrip/rules.tcl`, set by difftap.15b and m1.2). The ports are D, G, S and the ring's net.

| cell | ring | device |
|---|---|---|
| olitrip_ring_pplus_min | pplus, box {0 0 0.27 1}, width 0.17, pitch 0.36 | nfet_g5v0d10v5 w 0.42 l 0.5 nf 1 |
| olitrip_ring_pplus_odd | pplus, box {0.005 0 3.6 1.235}, width 0.295, pitch 0.735 | nfet_g5v0d10v5 w 1 l 0.5 nf 2 |
| olitrip_ring_pplus_wide | pplus, box {-5 -3 15 12}, width 1, pitch 1 | nfet_g5v0d10v5 w 7 l 2 nf 6 |
| olitrip_ring_nwell_min | nwell on VDD, box {0 0 1 0.27}, width 0.17, pitch 0.36 | pfet_g5v0d10v5 w 0.42 l 0.5 nf 1 |
| olitrip_ring_nwell_vccd | nwell on VCCD, box {0 0 4 4}, width 0.29, pitch 0.5 | pfet_g5v0d10v5 w 1 l 0.5 nf 2 |
| olitrip_ring_nwell_wide | nwell on VDD, box {0 0 20 8}, width 0.8, pitch 1 | pfet_g5v0d10v5 w 4 l 1.5 nf 8 |

The boxes of the two minimum sets grow in both directions and the odd set's box grows in height only, so its odd x0 of 0.005 um and its 3.6 um right edge stay. The VCCD and wide boxes hold their devices as given. The same six rings drawn alone, with their boxes as given, are Magic DRC cases in `tests/guardring.test`.

### The ringed block

`olitrip_ringed_block` is built by `cells/ringed_block.tcl` from the generators alone. Two nfet_g5v0d10v5 devices (w 1, l 0.5, nf 2) sit in their own p+ ring, one pfet_g5v0d10v5 (w 2, l 0.5, nf 2) sits in an n-well ring on VDD, and a p+ ring on VSS runs round the whole block as its domain ring. Each source is tied to its body. The ports are DN1, GN1, DN2, GN2, DP, GP, VDD and VSS. `make` also writes a flattened copy to `build/flat/olitrip_ringed_block.mag` for the ring check.

## Checking the guard rings

`checks/ringcheck.tcl` reads a flattened layout that Magic saved as a text `.mag`:

    tclsh checks/ringcheck.tcl build/flat/olitrip_ringed_block.mag

The rings that it expects come from the devices in the layout, never from the generator calls, so a deleted ring call is still caught. The device rules apply to every layout, and the domain rule applies only to blocks:

| rule | applies to | finding |
|---|---|---|
| every mvnfet or nfet lies inside a closed p+ ring on VSS, no more than 5 um from the device on every side | every layout | `pplus ring missing` or `pplus ring open` |
| every mvpfet or pfet lies inside a closed n-tap ring in its own n-well, no more than 5 um away on every side, on the net of that well | every layout | `nwell ring missing` or `nwell ring open` |
| each n-well with a PMOS has exactly one net, read from the labels on its taps or on the well | every layout | `well has no net`, `well has several nets` |
| the pin domain (every thick-oxide device except a PMOS on a VCCD well) lies inside one closed p+ ring on VSS, at any distance | blocks | `domain ring missing` or `domain ring open` |

A ring is open when its diffusion has a gap of any size (one 5 nm step is enough, and so is a break at a corner), when its contacts leave a stretch of more than 1.0 um uncontacted, or when it reaches no label of its net through contacts and metal. In a block, the domain finding is left out when the only thick-oxide devices are NMOS that already lack a p+ ring, because one ring would mend both, so a bare NMOS gives exactly one finding. Only labels of the top cell name nets, because flattening renames a subcell's labels to INSTANCE.LABEL. The core domain of release 0.3 is not checked yet.

A block is a layout whose cell is named in `checks/domain_blocks.txt`, which holds `olitrip_ringed_block` and `olitrip_receiver`. The list has one cell name a line, and `#` starts a comment. The check takes the cell name from the file name, so `build/flat/olitrip_ringed_block.mag` is the cell `olitrip_ringed_block`. A lone ringed stage is no block, because it has a p+ ring round its NMOS and an n-well ring round its PMOS but no p+ ring round the PMOS. It is held to the device rules only. You can give another list with `-blocks`:

    tclsh checks/ringcheck.tcl -blocks my_blocks.txt my_block.mag

The second line of the output names the rules that ran, as `device and domain rules` for a block and `device rules only` for any other layout. Each finding is one line with its place in um, sorted by kind and then place. The check exits 0 on a clean layout and 1 on any finding. It exits 2 when it cannot check. This covers a missing or empty file, a file not named CELL.mag, a line that it does not understand, a layout with subcells, no devices or another tech, and a block list that is missing, unreadable, names no cell or holds a line that is not one cell name.

You can check a cell of your own in the same way. Flatten it in Magic, save the flat copy as text, and run the check on that file. For example, a bare inverter, which has no rings, is flattened with:

    olitrip::inverter my_inv {wn 1 wp 3}
    flatten my_inv_flat
    load my_inv_flat
    save my_inv_flat

Then, from the same folder:

    tclsh /path/to/olitrip-checkout/checks/ringcheck.tcl my_inv_flat.mag

The check reports the two device rings that the stage lacks and exits 1:

    ringcheck: reading my_inv_flat.mag
    ringcheck: device rules only, since my_inv_flat is not listed in /path/to/olitrip-checkout/checks/domain_blocks.txt
    ringcheck: 2 devices, 2 tap groups
    ringcheck: nwell ring missing around pmos at 0.000 2.270 1.070 5.270
    ringcheck: pplus ring missing around nmos at 0.000 0.000 1.070 1.000
    ringcheck: my_inv_flat.mag has 2 findings

`make ringcheck` runs the check on every flattened layout of the Makefile's `RINGED` list, each of which must be clean, and then the cases in `tests/ringcheck.test`. The list holds `build/flat/olitrip_ringed_block.mag` now, and the receiver joins it in release 0.2. A listed layout that is missing fails the target, so run `make` first. Bare primitive cells are not on that list, since they carry no ring. They appear only as cases that must report one. For example, `tests/ringcheck.test` requires the flat `olitrip_inv_strong` to give its missing p+ and n-well rings, and it fails when `make` has not written that file. `make test` runs both.

## The receiver

`olitrip_receiver` is the fixed-threshold input of release 0.2. Its schematic is drawn and signed off on the schematic, and its layout is not drawn yet. `doc/receiver.rst` is its datasheet, with the circuit, the device sizes, the trip bench and the results of the last whole sign-off run.

Every part of the receiver is a generator cell. `receiver/partlist.tcl` lists the parts with their parameters, and `receiver/parts.tcl` reads that list and writes their subcircuits to `receiver/parts.spice`, from the generators' own netlist procedures and without Magic:

    tclsh receiver/parts.tcl

The hand-written `receiver/olitrip_receiver.spice` includes that file and joins the parts. `receiver/parts.spice` is committed, and `make` writes a fresh copy to `build/receiver/parts.spice`, which signoff compares with it, so a change of the parts or straps must be followed by the command above. The straps of the R0 option chain are in `receiver/straps.tcl`, one line for each segment, so a strap move is one line there. To write the parts with another strap pattern, name its file after the output:

    tclsh receiver/parts.tcl build/try/parts.spice build/try/straps.tcl

`make parts-extracted` draws every part with its generator in Magic, through `cells/build.tcl` into `build/parts_extracted/build`, and extracts the parts with `parasitics = "rc"` through `signoff extract` on a scratch configuration, `build/parts_extracted/parts.toml`, that lists them as cells. It then joins the extracted parts as `receiver/olitrip_receiver.spice` does into `build/parts_extracted/olitrip_receiver.spice`, with the same instance and net names, so a bench that probes `v(xdut.a)` runs on it unchanged. The layout that routes the parts is not drawn yet, and the joined netlist holds capacitors to VSS in its place: 20 fF on node A and 10 fF on every other inner net and on OUT. The target prints the wiring capacitance of node A inside the parts, and records the CPU seconds of the drawing and of the extraction in `build/parts_extracted/times.txt` for `make bench-time`. It fails on a missing tool or file, on a Magic feedback entry and on any step that fails.

The first R0 array holds the coarse segment and the first fine one, and the second array the other five fine segments, so a shorted coarse strap joins node A to a node inside the first array. Two patterns cannot be written, because resarray refuses straps that join the two taps of one array: the coarse segment and the first fine one both shorted, and the last five fine segments all shorted.

The receiver has five benches:

| bench | prints |
|---|---|
| `benches/trip.sp` | the rising and falling trips (vih, vil) and the hysteresis, found at zero ramp rate by bisection of held input levels, and the two noise margins, from the filtered peak of one noise pulse on 0.68 V and on 1.07 V to the trip on that side |
| `benches/iq.sp` | the supply current with the input at 0 V |
| `benches/delay.sp` | the rising and falling delays, from the 50% point of a 10 ns input edge between 0.68 V and 1.07 V to OUT at half the supply |
| `benches/noise.sp` | extra_edges, every OUT edge of a run with 1 V pulses on both held levels less the one expected step edge |
| `benches/stress.sp` | the largest voltage from a thick-oxide gate to its drain, source or body (gate_max) and from a drain to its source (ds_max), and the longest time that one gate voltage stays above 5.75 V and above 6.0 V, while the pin is driven from 0 V to VDD and back through 50 Ohm with 1 ns, 100 ns and 1 us edges, and from 0 V to 1.8 V with 10 ns edges |

The delay bench voids its run unless OUT makes exactly one edge after each step and none before them, and the noise bench voids its run when the expected step edge is missing, so neither figure can pass by being short. The stress bench writes the receiver's nets to `stress.data` in its run folder, and signoff then runs `tclsh benches/stress.tcl`, which finds every nfet_g5v0d10v5 and pfet_g5v0d10v5 of `olitrip_receiver` in the run's `cells.spice` and prints the four figures with the device and time where each was found. The script voids the run when a device terminal lies on a net that the deck does not save, so a new net of the receiver must be added to the deck's list of saved nets, `nets`. Its cases are in `tests/stress.test`. `signoff run signoff/receiver.toml` runs all five over every corner and the mismatch samples. A whole run with the four earlier benches took 18 minutes with `-j 4` at commit ac26650. While you work on the design, run one bench at a few points:

    signoff sim signoff/receiver.toml trip --schematic --corner fs_rlow --samples 0 --at temp=-40 --at vdd=5.5

`make hold-study` runs the trip bench with half and twice its trial hold at fs_rhigh and ss_rhigh, -40 C, and writes `doc/trip_hold.rst`. It exits 1 when doubling the hold moves a trip by 0.05 mV or more.

`make study` fits M0 and M3 at tt, 25 C, sweeps the schematic with its feedback held open over 2.0 V to 5.5 V, runs the trip bench at 2.0, 3.7 and 5.5 V, and puts the hand equations of both stages beside them (`analysis/hand.tcl`). It writes the plot `doc/threshold_study.svg` and the table `doc/threshold_table.rst`, which `doc/threshold_study.rst` explains, and exits 1 when a hand input trip lies 10 mV or more from the sweep. It takes about 3 minutes on 2 cores and needs gnuplot. `make fit` runs the fit alone and writes the hand trips to `build/study/hand.txt`. `make test` runs the study after the sign-off runs, so the comparison is checked on every landing.

`make strap-study` runs the trip bench at every strap position of R0, at fs_rlow, -40 C, 5.5 V and at sf_rhigh, 85 C, 2.0 V and 5.5 V, and writes `doc/strap_study.rst` with each step beside its estimate. It takes about 2 minutes on 2 cores. It exits 1 when shorting the coarse strap does not carry a trip more than 1.5 times its margin towards its limit, and 2 when a run gives no trip.

`make delay-hand` runs the trip and delay benches and `analysis/delay_parts.sp` at ff_rhigh, 85 C, 5.5 V and puts the delay bench's falling delay beside the hand estimate of the delay budget (`analysis/delay_hand.tcl`), part by part. It takes about 20 seconds. It exits 1 when the fall lies outside 0.7 to 1.4 times the estimate, and 2 when a run voids or a figure is missing or does not parse. `make test` runs it after the threshold study. `doc/receiver.rst` records its run.

## Checking the worst points

The receiver's corner rows (vih, vil, hysteresis and the others) are run at nine corners, at -40, 25 and 85 C and at 2.0, 3.7 and 5.5 V. A few project rows in `signoff/receiver.toml` repeat a corner row with 40 mismatch samples, but only at the corner where that row's corner run is worst. A later design change (of R2, for example) can move the worst point to another corner or supply, and the mismatch row then keeps passing at a point that no longer matters. `checks/worstpoint.tcl` catches this. It reads the values that signoff leaves after a receiver run:

    tclsh checks/worstpoint.tcl build/signoff/receiver/spec/values.csv

The rows that it checks are listed in `checks/worst_points.txt`, one line each, with the side of the corner row that is worst and a tolerance:

| mismatch row | corner row | worst side | tolerance |
|---|---|---|---|
| vih_mismatch_fs_rlow | vih | max | 1 mV |
| vil_mismatch_sf_rhigh | vil | min | 1 mV |
| hysteresis_mismatch_fs_rhigh | hysteresis | min | 1 mV |
| delay_fall_mismatch_sf_rhigh | delay_fall | max | 5 ns |
| noise_edges_mismatch_sf_rhigh | noise_margin_low | min | 1 mV |
| noise_edges_mismatch_fs_rlow | noise_margin_high | min | 1 mV |

For each line the check takes the corner row's values, finds the highest (max) or lowest (min) of them, and collects every point (corner, temperature and supply) whose value lies within the tolerance of that worst value. The row passes when the mismatch row samples at least one of those points. The tolerance lets a near tie between two supplies pass whichever of them comes out worst. It is a hundred times the 10 uV step of the trip bench and well below both the mismatch spread and the margins of the rows, and the list file gives the reasons. Each netlist that the corner row was run on (the schematic now, the layout later) is judged on its own. `vih_mismatch_ss_rlow` is not listed, because it stays at the corner of the first plan rather than at a worst point. The noise rows have no worst point of their own, because extra_edges is 0 at every corner point of a passing design, so each follows the least noise margin of its side. A noise margin is the distance from the filtered peak of one noise pulse to the trip on its side, which the trip bench prints.

In the values file a mismatch sample carries its number after the point, as in `fs_rlow temp=-40 vdd=5.5 sample 4`, and a corner value has none. The check prints one line for each row and netlist with the worst value and its place, the points within the tolerance, the points that the mismatch row samples and the verdict, and then a count of the rows checked and failed. It exits 0 when every row passes and 1 when any fails. It exits 2 when it cannot check, which covers a missing or unreadable file, a missing header or column, a line with the wrong number of fields, a value that is not a number or a where that does not parse, a listed row with no values in the file, and a list that names no row. You can give a list of your own as a second argument:

    tclsh checks/worstpoint.tcl build/signoff/receiver/spec/values.csv my_points.txt

`make worstpoint` runs the check on `build/signoff/receiver/spec/values.csv`, and `make test` runs it after the sign-off runs. The target fails when the file is missing, so run `signoff run signoff/receiver.toml` first. The cases of `tests/worstpoint.test` are small values files in `tests/cases/worstpoint`.

## Generators and their state

| part | draws or checks | release | state |
|---|---|---|---|
| mos | multi-finger thick-oxide or core transistor | 0.1 | built and passes DRC, LVS, extraction and its rows |
| resarray | segmented poly-resistor row with option straps | 0.1 | built and passes DRC, LVS, extraction and its rows |
| stack | two devices in series on one diffusion | 0.1 | built and passes DRC, LVS, extraction and its rows |
| mimcap | cap_mim_m3_1 plate with its met3 and met4 connections | 0.1 | built and passes DRC, LVS, extraction and its rows |
| inverter | thick-oxide inverter from two mos devices, with a ring list | 0.1 | built and passes DRC, LVS, extraction and its rows, plain and ringed |
| schmitt | six-transistor thick-oxide Schmitt trigger, with a ring list | 0.1 | built and passes DRC, LVS, extraction and its rows, plain and ringed |
| guardring | closed p+ ring to VSS, or n-well ring to VDD or VCCD | 0.1 | built and passes DRC and LVS round the device that each ring set ties |
| ring check (`checks/ringcheck.tcl`) | reports every missing or open guard ring, with the domain rule on listed blocks | 0.1 | built, clean on the ringed block and the six ringed stages, with three ring-deletion faults on the ringed block |
| worst-point check (`checks/worstpoint.tcl`) | fails when a worst-corner mismatch row does not sample the worst point of its corner row | 0.2 | built, and passes on the receiver's schematic run |
| receiver (`olitrip_receiver`) | the input receiver, its benches and faults | 0.2 | schematic with the trip, iq, delay, noise and stress benches and four faults, met on the schematic at every corner and mismatch sample; layout and bounce bench not built yet |
| core side | down-level stage into VCCD, XSPICE flip-flops, edge counter | 0.3 | not built yet |

## Repository layout

| path | contents |
|---|---|
| `olitrip/` | the Tcl package, with rules, parameter checks, drawing and stage helpers, the netlist writer and one file per generator |
| `cells/` | parameter sets of the signed-off primitives, the ringed block and the Magic batch script that builds them |
| `checks/` | the guard-ring check and the worst-point check, each with its list |
| `receiver/` | the receiver's schematic, part list, generated parts netlist and strap pattern, and the script that draws, extracts and joins the parts |
| `benches/` | ngspice decks of the primitive and receiver rows |
| `analysis/` | the bench-time projection, the crossing-corner run, the trip bench's hold study, the device fit and hand equations, the threshold study and its plot script, the strap study, and the falling-delay comparison with its parts deck |
| `signoff/` | signoff configurations, locked limits and the pending list |
| `tests/` | the test driver and tcltest files, with the project's own inputs in `cases/` and fault patches in `faults/` |
| `doc/` | the receiver datasheet (`receiver.rst`), the threshold study (`threshold_study.rst`, with the generated `threshold_study.svg` and `threshold_table.rst`), the generated strap and hold studies (`strap_study.rst`, `trip_hold.rst`), the design review (`design_review.rst`) and the crossing-corner figures (`crossings.rst`) |

Release 0.2 goes on to add the receiver's layout script and its bounce bench. Release 0.3 adds `core/` with the down-level stage and the Verilog edge counter. Files taken from elsewhere for the tests will go in `tests/fixtures/`, which does not exist yet.

## Open items

`signoff/pending` is the one list of what is unmet or not built. Each row is a key followed by its reason, and signoff still runs and prints every item that a row covers.

Rows under `olitrip:miss:` name test cases of the project that fail. The test driver prints each of them as a listed miss and does not count it as failed. A listed miss that starts to pass fails the test run until its row is removed. When one of your cases fails and cannot be mended yet, keep the case and add a row for it rather than dropping it.

No release is cut while the list holds a row. The only exception is a row that analysis and three recorded attempts show to be out of reach, which stays printed as unmet with the best figure reached and is named in the release notes.
