# anabist

A graded lab course in on-chip RF built-in self-test on SkyWater SKY130 (1.8 V devices).
Students size, simulate and lay out the circuits that let a 1.9-2.4 GHz receiver be checked
with DC readings only (a test-current generator, an RF power detector), and the 8-bit SAR ADC
that digitises those readings. Each lab ships a handout, a student template, a reference
solution and an automatic checker that judges a design the way a circuit designer would:
against a written specification, over corners and mismatch, DRC- and LVS-clean, and again
after parasitic extraction.

## Two commands (a fresh machine of the `chip` kind)

```
make setup     # installs the Python packages (requirements.txt) and bubblewrap; checks ngspice 45, Magic 8.3,
               # netgen, Yosys, sky130A and the sandbox
make test      # the test suite: every lab's short form, its layout checks and planted faults, and the core;
               # then the open list (below), printed whether the tests passed or not
```

`.ci/run` runs exactly these two. The main job:

```
make grade     # grades every landed lab's reference (short form) and prints its spec table:
               # brief figure beside each limit, the value at each corner, worst case and margin
```

### The open list and releases

```
make open          # python -m anabist open: every row of specs/table.csv without a passing
                   # measurement in the short form (CI's), with its release and why
make release N=3   # cut release 3: its table in this README and the git tag release-3
make bench         # kit load time (.lib against the written-out section) and each lab's grade time
```

A row is *open* when it is not measured yet (no lab grades its block, or the checker gives it
no measurement), measured and failing, measured only in a view weaker than its `asks` column
(`layout` for area, DRC and LVS: an area from a device-area estimate does not count), or
passing its limit but not the brief's own figure. `make test` ends by printing the list from
the grades the tests made (a lab not graded in that run is listed as such); the list does not
fail CI, a failing row of a landed lab does. **No release is cut while the list holds a row of
that release or an earlier one**: `make release N=...` refuses and names the rows. Nothing else
is skipped: no pytest skip or xfail stands in for the list (tests/test_status.py checks).

The tools are the machine's own (ngspice 45, Magic 8.3.629, netgen 1.5, the sky130A kit under
`$PDK_ROOT`); `make setup` installs nothing else than `requirements.txt` (numpy, scipy,
jinja2, matplotlib, pytest, all served by PyPI: no package stands in for another) and Debian's
`bubblewrap` (the sandbox's `bwrap`).

## Labs

| lab | folder | what it grades |
|---|---|---|
| 00 | `labs/00_lna_cut` | the circuit under test: a 2.1 GHz cascode LNA (S21, S11, NF, P1dB, Zgate) |
| 01 | `labs/01_current_generator` | RF test-current generator with a matched-capacitor divider |
| 02 | `labs/02_power_detector` | RF power detector: DC output vs input power at 2.1 GHz |
| 03 | `labs/03_sar_adc` | 8-bit 1 MS/s SAR ADC: MiM DAC, StrongARM, sky130_fd_sc_hd logic on its own supply |
| 04 | `labs/04_self_test` | the LNA's self-test: detector readings through an interface and the ADC, a Python tester (gain by current injection, P1dB by a cubic fit) |

Per lab: `make lna`, `make lab01`, `make lab02`, `make lab03`, `make lab04`; `make mc LAB=01 N=500` (Monte Carlo),
`make full LAB=01` (all 45 corners), `make datasheets`.

## Release 1: hand analysis, the LNA under test, Lab 1 and Lab 2

The specification table was confirmed row by row from hand analysis at the Release 1
milestone (`python -m anabist hand-analysis` regenerates `specs/hand_analysis.md`; every row
says *confirmed* or *revised* and why) and is now fixed: `specs/table.lock` pins every limit
and `tests/test_specs.py` fails if one changes. The brief's figure stays beside each limit.

Measured on the reference designs, short form (tt 1.8 V 27 C, ss 1.62 V 125 C, ff 1.98 V
-40 C, plus 30 fixed-seed mismatch samples at tt_mm); the worst case of each row, before
layout and after extraction. Written by `python -m anabist datasheet all` (do not edit by hand):

<!-- release-1:begin -->
| row | parameter | brief | limit | unit | schematic worst (corners + MC) | post-layout worst (C, RC) | status |
|---|---|---|---|---|---|---|---|
| lna.s21 | S21 | - | >= 15 | dB | 18.18 (ss_1v62_125C) | - | pass |
| lna.s11 | S11 | - | <= -10 | dB | -19.23 (ss_1v62_125C) | - | pass |
| lna.nf | noise figure | - | <= 3 | dB | 0.8245 (ss_1v62_125C) | - | pass |
| lna.p1db | input P1dB | - | noted | dBm | -15.3 (ff_1v98_m40C) | - | noted |
| lna.power | supply power | - | noted | mW | 13.56 (ff_1v98_m40C) | - | noted |
| lna.zgate | \|Zgate\| | - | noted | Ohm | 129.2 (ss_1v62_125C) | - | noted |
| lna.zgate_phase | max \|phase(Zgate)\| | - | noted | deg | 18.03 (ss_1v62_125C) | - | noted |
| cg.ratio_err | im/itest error | 7 | <= 7 | % | 0.8579 (ss_1v62_125C) | 1.298 (ss_1v62_125C) | pass |
| cg.zout | \|Zout\| | 1 | >= 1 | kOhm | 3.788 (ff_1v98_m40C) | 3.356 (ff_1v98_m40C) | pass |
| cg.area | area | 0.002 | <= 0.002 | mm2 | - | 0.0004724 (layout) | pass |
| cg.gtest | gtest = itest/vtest | - | >= 0.5 | mS | 0.6914 (ss_1v62_125C) | 0.6274 (ss_1v62_125C) | pass |
| cg.idd | supply current | - | <= 1 | mA | 0.602 (ff_1v98_m40C) | 0.6208 (ff_1v98_m40C) | pass |
| cg.headroom | supply headroom | - | >= 0.1 | V | 0.375 (ss_1v62_125C) | 0.4 (ss_1v62_125C) | pass |
| cg.lna_ds11 | LNA S11 change | - | <= -20 | dB | -30.16 (ss_1v62_125C) | -29.11 (ss_1v62_125C) | pass |
| cg.lna_ds21 | LNA S21 change | - | <= 0.2 | dB | 0.0663 (ss_1v62_125C) | 0.0661 (ss_1v62_125C) | pass |
| cg.ratio_mc | im/itest error (Monte Carlo) | - | <= 7 | % | 1.238 (mc(30)) | 1.548 (mc(30)) | pass |
| cg.drc | DRC errors | - | <= 0 | count | - | 0 (layout) | pass |
| cg.lvs | LVS mismatches | - | <= 0 | count | - | 0 (layout) | pass |
| pd.range | input range | 20 | >= 20 | dB | 35 (tt_1v80_27C) | 35 (tt_1v80_27C) | pass |
| pd.fit_err | fit residual | 1 | <= 1 | dB | 0.08342 (ss_1v62_125C) | 0.08835 (ss_1v62_125C) | pass |
| pd.range_fine | input range within 0.5 dB | - | >= 30 | dB | 32.5 (tt_1v80_27C) | 30 (ss_1v62_125C) | pass |
| pd.range_typ | input range with one typical fit | - | >= 30 | dB | 30 (ss_1v62_125C) | 30 (ss_1v62_125C) | pass |
| pd.range_mc | input range over mismatch | - | >= 30 | dB | 35 (mc(30)) | - | pass |
| pd.cin | input capacitance | - | <= 50 | fF | 29.59 (ff_1v98_m40C) | 42.86 (ff_1v98_m40C) | pass |
| pd.settle | settling time | - | <= 1000 | ns | 462.6 (ss_1v62_125C) | 510.6 (ss_1v62_125C) | pass |
| pd.idd | supply current | - | <= 100 | uA | 51.45 (ff_1v98_m40C) | 51.33 (ff_1v98_m40C) | pass |
| pd.area | area | - | <= 0.004 | mm2 | - | 0.003664 (layout) | pass |
| pd.drc | DRC errors | - | <= 0 | count | - | 0 (layout) | pass |
| pd.lvs | LVS mismatches | - | <= 0 | count | - | 0 (layout) | pass |
<!-- release-1:end -->

## For students

```
cp -r labs/01_current_generator/template mydesign      # edit the sizes marked '?'
python -m anabist grade 01 --design mydesign            # exit 0 when every row passes
python -m anabist faults 01                              # the planted faults the checker must catch
```

A design that breaks a rule, lacks a pin, leaves a size unset or that ngspice cannot read is
refused with one line per cause, naming the file (and line) and what to fix; a design that
simulates but fails a row gets the reason in that row (a reason several rows share is printed
once, below the table).

## For staff: grading submissions

```
python -m anabist grade 01 --design submissions/alice    # exit 0 pass, 1 fail or refused
python -m anabist check                                   # last line: the sandbox's state
```

A submission is code from outside: its netlists reach ngspice and its `layout.py` is Python.
Two guards stand between it and the machine.

1. **Rules, before any tool runs** (`anabist/rules.py`). The folder must be a plain folder
   (no symbolic links anywhere, at most 64 files, 1 MiB a file). Netlists hold only comments,
   `.param`, `.subckt`/`.ends` and `X` instances of kit devices (nfet_01v8, pfet_01v8,
   cap_mim_m3_1, res_high_po), `sky130_fd_sc_hd` cells, the file's own subckts or those the lab
   provides: no `.control`, `.include`/`.lib`, `.option`, `.model`, no simulator command, and
   no ideal R, C, L, V, I, no B, E, F, G, H or XSPICE element, since every subckt of a design is
   an on-chip block that is signed off (the references are held to the same rule). Sizes must
   be finite and within the kit's range; parameter expressions are evaluated by a small
   evaluator, never by Python's `eval`. `layout.py` may import only a few standard modules and
   may not use `open`, `exec`, `eval`, `__import__`, `getattr` or dunder attributes; it may
   take names from `anabist.drawing` (the course's Tcl writer). Then
   ngspice parses the design once at tt. Each cause is one line; no row is graded.
2. **A sandbox around every tool run** (`anabist/sandbox.py`): ngspice, Magic, netgen and the
   design's `layout.py` (in its own process, which hands back the Tcl text) run under
   bubblewrap: the filesystem read-only but the run folder, a private `/tmp`, no network, new
   PID/IPC/UTS namespaces, killed with their parent; as root, as the user `nobody` without
   capabilities; limits by count (`prlimit`): 8 GiB address space, 1 GiB per file, 256
   processes, no core files, and for `layout.py` 2 GiB, 64 MiB of output and 30 CPU seconds.
   A `layout.py` that raises an exception fails its layout rows (the schematic is still
   graded); one that exits, loops, prints without end or runs out of memory is refused.

`make setup` installs bubblewrap (Debian's `bubblewrap`). Where it cannot start (no
bubblewrap, no user namespaces) a student's design is refused with one line saying so; the
reference is then graded without it. `ANABIST_SANDBOX=off` turns the sandbox off for the
reference only (`make bench` grades each reference both ways and prints what it costs).
`tests/cases/bad_designs/` holds over 50 malformed designs (one per row of its `expect.csv`,
the line each must get); `tests/test_bad_designs.py` grades each, checks for one line, no
traceback, no process left, and scans for anything written outside the run folders. You can
try any of them by hand, e.g. `python -m anabist grade 01 --design tests/cases/bad_designs/01_control_shell`.

## Layout of the repository

- `anabist/` — the small lab-agnostic package:
  - `pdk.py` finds the kit and tools (one line when something is missing or the wrong version);
  - `corners.py` holds the corners and seeds as data;
  - `sim.py` renders Jinja2 benches and runs ngspice batch jobs in parallel with a time-out.
    Figures come from `@@ name value` lines the bench echoes itself. Failures become one line
    (non-convergence, time-out, missing subckt or pin, syntax error, missing figure);
  - `spec.py` loads `specs/table.csv`, checks measurements per corner and view, and prints
    terminal and markdown tables;
  - `pnr.py` places and routes a standard-cell block with OpenROAD-flow-scripts from the very
    netlist the benches simulate (no buffers, no resizing, no clock tree), reads the GDS into
    Magic and builds the netgen schematic over the kit's cell netlists (the flow's own LVS
    fails as installed);
  - `drawing.py` is the Magic Tcl writer every layout script uses (`Tcl`: boxes, wires,
    vias, the kit's device generators, pins; `guard_ring` and `shield`);
  - `rules.py` says what a design folder may hold (netlists, layout scripts) and evaluates
    parameter expressions; `sandbox.py` wraps every tool run in bubblewrap (staff section above);
    `script_runner.py` runs a design's `layout.py` inside it;
  - `layout.py` runs Magic (build, full-deck DRC, LVS/C/R+C extraction) and netgen LVS,
    and wraps extracted netlists in the schematic's pin order;
  - `faults.py` plants faults;
  - `lab.py` loads a lab's checker and grades a design folder;
  - `status.py` keeps the reference grades of the CI form, lists the open rows, cuts releases;
  - `bench.py` is `make bench`;
  - `python -m anabist grade|layout-check|faults|datasheet|open|release|bench|check`;
    `layout_check.py` reads guard rings, dummies and shields from the drawn geometry (LVS cannot
    see them): `python -m anabist layout-check LAB` prints what each check found.
- `labs/NN_name/` — `README.md` (handout), `reference/`, `template/`, `benches/` (Jinja2
  decks), `checker.py`, `datasheet.md` (generated, committed).
- `specs/table.csv` — every row of the brief (with the brief's figure in `brief`) and the
  rows we added: `id, release, block, parameter, condition, brief, limit, unit, bound, asks, reason`
  (`asks`: the weakest view that counts, `any` or `layout`).
- `tests/` — pytest, one module per lab plus `test_core.py`; `tests/cases/` holds the decks and
  designs the tests feed in.
- `build/` — everything generated (decks, logs, extracted netlists, GDS-free Magic views,
  plots); ignored by git.

## Writing a lab (for the staff)

A lab's `checker.py` defines `BLOCK` (its rows in specs/table.csv), `TITLE`, `FILES` (what a
design folder must hold), `INTERFACE` (per netlist, the subckts the benches instantiate and
their pins, checked by the rules), optionally `EXTERNAL` (subckts the lab puts beside the
design, e.g. the SAR logic), `FAULTS`, `measure(ctx)` returning `spec.Measurement`s, and
optionally `plots(ctx, outdir)` and `notes(ctx)` for the datasheet. `ctx` (`anabist.lab.Context`)
gives the copied design folder (`ctx.design`, faults edit this copy), `ctx.corners` and
`ctx.seeds` of the form, `ctx.bench(name, **values)` to render a bench, `ctx.run(decks)` to
run them in parallel, `ctx.layout_body(params)` to call the design's `layout.py`, and
`ctx.layout_views(body, cell, schematic, subckt)` to draw, DRC, extract and LVS a cell and get
the `schematic` / `pex_c` / `pex_rc` netlists that one bench includes by a single switch.

Benches start with `{% import "common.j2" as c %}{{ c.header(lib, corner) }}`: the corner's
section of the kit's combined `sky130.lib.spice`, written out as its own `.param` and
`.include` lines (read from the kit at run time by `anabist.pdk.lib_section`, never copied
into the repository), then `.temp` and `.param vdd`. ngspice loads those lines in about 0.3 s
where `.lib FILE SECTION` takes 4-6 s, with the same models and the same mismatch draws
(tests/test_kitload.py checks every section to 15 printed digits; `ANABIST_KIT_LOAD=lib` puts
the `.lib` statement back). Benches still run every analysis of one corner in one ngspice
session, and loop Monte Carlo samples inside one session with
`{% call c.samples(seeds) %}...{% endcall %}` (`setseed` + `reset`): the seeds are fixed, so a
run repeats exactly. Tests that read a lab's reference grade share one graded result per
session (`reference` fixture in tests/conftest.py); faults run their own grade.
