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
make setup     # installs the Python packages (requirements.txt); checks ngspice 45, Magic 8.3, netgen, sky130A
make test      # the test suite: every lab's short form, its layout checks and planted faults, and the core
```

`.ci/run` runs exactly these two. The main job:

```
make grade     # grades every landed lab's reference (short form) and prints its spec table:
               # brief figure beside each limit, the value at each corner, worst case and margin
```

The tools are the machine's own (ngspice 45, Magic 8.3.629, netgen 1.5, the sky130A kit under
`$PDK_ROOT`); `make setup` installs nothing else than `requirements.txt` (numpy, scipy,
jinja2, matplotlib, pytest, all served by PyPI: no package stands in for another).

## Labs

| lab | folder | what it grades |
|---|---|---|
| 00 | `labs/00_lna_cut` | the circuit under test: a 2.1 GHz cascode LNA (S21, S11, NF, P1dB, Zgate) |
| 01 | `labs/01_current_generator` | RF test-current generator with a matched-capacitor divider |
| 02 | `labs/02_power_detector` | RF power detector: DC output vs input power at 2.1 GHz |

Per lab: `make lna`, `make lab01`, `make lab02`; `make mc LAB=01 N=500` (Monte Carlo),
`make full LAB=01` (all 45 corners), `make datasheets`.

## For students

```
cp -r labs/01_current_generator/template mydesign      # edit the sizes marked '?'
python -m anabist grade 01 --design mydesign            # exit 0 when every row passes
python -m anabist faults 01                              # the planted faults the checker must catch
```

A design that does not simulate, lacks a pin or leaves a size unset gets one line naming the
file and what to fix, in the row it spoils.

## Layout of the repository

- `anabist/` — the small lab-agnostic package:
  - `pdk.py` finds the kit and tools (one line when something is missing or the wrong version);
  - `corners.py` holds the corners and seeds as data;
  - `sim.py` renders Jinja2 benches and runs ngspice batch jobs in parallel with a time-out.
    Figures come from `@@ name value` lines the bench echoes itself. Failures become one line
    (non-convergence, time-out, missing subckt or pin, syntax error, missing figure);
  - `spec.py` loads `specs/table.csv`, checks measurements per corner and view, and prints
    terminal and markdown tables;
  - `layout.py` runs Magic (build, full-deck DRC, LVS/C/R+C extraction) and netgen LVS,
    and wraps extracted netlists in the schematic's pin order;
  - `faults.py` plants faults;
  - `lab.py` loads a lab's checker and grades a design folder;
  - `python -m anabist grade|faults|datasheet|check`.
- `labs/NN_name/` — `README.md` (handout), `reference/`, `template/`, `benches/` (Jinja2
  decks), `checker.py`, `datasheet.md` (generated, committed).
- `specs/table.csv` — every row of the brief (with the brief's figure in `brief`) and the
  rows we added: `id, release, block, parameter, condition, brief, limit, unit, bound, reason`.
- `tests/` — pytest, one module per lab plus `test_core.py`; `tests/cases/` holds the decks and
  designs the tests feed in.
- `build/` — everything generated (decks, logs, extracted netlists, GDS-free Magic views,
  plots); ignored by git.

## Writing a lab (for the staff)

A lab's `checker.py` defines `BLOCK` (its rows in specs/table.csv), `TITLE`, `FILES` (what a
design folder must hold), `FAULTS`, `measure(ctx)` returning `spec.Measurement`s, and
optionally `plots(ctx, outdir)` and `notes(ctx)` for the datasheet. `ctx` (`anabist.lab.Context`)
gives the copied design folder (`ctx.design`, faults edit this copy), `ctx.corners` and
`ctx.seeds` of the form, `ctx.bench(name, **values)` to render a bench, `ctx.run(decks)` to
run them in parallel, `ctx.layout_body(params)` to call the design's `layout.py`, and
`ctx.layout_views(body, cell, schematic, subckt)` to draw, DRC, extract and LVS a cell and get
the `schematic` / `pex_c` / `pex_rc` netlists that one bench includes by a single switch.

Benches start with `{% import "common.j2" as c %}{{ c.header(lib, corner) }}` (the combined
sky130 library at the corner's section, `.temp`, `.param vdd`), run every analysis of one
corner in one ngspice session (loading the kit costs 3-4 s a process), and loop Monte Carlo
samples inside one session with `{% call c.samples(seeds) %}...{% endcall %}` (`setseed` +
`reset`): the seeds are fixed, so a run repeats exactly.
