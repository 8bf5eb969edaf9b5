"""Command line: python -m anabist {check,grade,layout-check,faults,datasheet,open,release,bench} ..."""

from __future__ import annotations

import argparse
import os
import sys

from . import AnabistError
from . import lab as labs
from . import pdk


def _grade(args) -> int:
    targets = labs.all_labs() if args.lab == "all" else [labs.find(args.lab)]
    ok = True
    for lab in targets:
        print(f"grading {lab.name} ({args.form} form{', fault ' + args.fault if args.fault else ''}) ...",
              file=sys.stderr, flush=True)
        rows = tuple(r for r in args.rows.split(",") if r) if args.rows else None
        report, ctx = lab.grade(args.design, args.form, args.fault, n=args.mc, quiet=args.quiet, rows=rows)
        print(report.text())
        print(f"({ctx.data['seconds']:.0f} s)\n")
        ok &= report.passed
    return 0 if ok else 1


def _layout_check(args) -> int:
    """The lab's layout checks (guard rings, dummies, shields: what LVS cannot see), each with
    what it found; they are rows of the lab (``LAYOUT_CHECKS``), graded alone here."""
    lab = labs.find(args.lab)
    rows = tuple(getattr(lab.module, "LAYOUT_CHECKS", ()))
    if not rows:
        raise AnabistError(f"{lab.name} has no layout checks (its checker lists no LAYOUT_CHECKS)")
    report, _ = lab.grade(args.design, rows=rows, quiet=args.quiet)
    if report.refused:
        print(report.text())
        return 1
    for v in report.verdicts:
        w = v.worst
        print(f"{v.row.id:<16} {'pass' if v.passed else 'FAIL'}  {w.detail if w else 'not measured'}")
    return 0 if report.passed else 1


def _faults(args) -> int:
    lab = labs.find(args.lab)
    for f in lab.faults.values():
        print(f"{f.name:<24} caught by {f.expect:<18} {f.description}")
    return 0


def _datasheet(args) -> int:
    from . import ROOT, spec
    targets = labs.all_labs() if args.lab == "all" else [labs.find(args.lab)]
    reports = []
    for lab in targets:
        report, ctx = lab.grade(form=args.form, n=args.mc, quiet=args.quiet)
        print(report.text())
        print(f"wrote {labs.datasheet(lab, report, ctx)}")
        reports.append(report)
    if args.lab == "all" and args.form == "short":
        # the README's Release 1 table: measured figures of the landed Release 1 labs
        readme = ROOT / "README.md"
        readme.write_text(spec.replace_between(readme.read_text(), "release-1",
                                                spec.release_table(reports, "1")))
        print(f"wrote the Release 1 table of {readme}")
    return 0


def _hand(args) -> int:
    import runpy
    from . import SPECS, spec
    mod = runpy.run_path(str(SPECS / "hand_analysis.py"), run_name="anabist_hand_analysis")
    rc = mod["main"](check=args.check)
    if args.freeze and rc == 0:
        if spec.LOCK.exists():
            raise AnabistError(f"{spec.LOCK.name} exists: the table was fixed by the Release 1 milestone "
                               "and its limits do not change again")
        spec.LOCK.write_text(spec.lock_text(spec.load()))
        print(f"wrote {spec.LOCK}")
    if args.check and rc:
        print("specs/hand_analysis.md is not what specs/hand_analysis.py writes: run python -m anabist hand-analysis",
              file=sys.stderr)
    return rc


def _open(args) -> int:
    from . import spec, status
    print(status.text(status.open_rows(spec.load(), status.reports(grade_missing=not args.stored,
                                                                    quiet=args.quiet))))
    return 0


def _release(args) -> int:
    from . import status
    print(status.release(args.n))
    return 0


def _bench(args) -> int:
    from . import bench
    return bench.main(args.labs, args.repeat, lib_grades=not args.no_lib_grades)


def _check(args) -> int:
    from . import sandbox
    for k, v in pdk.check().items():
        print(f"{k:<8} {v}")
    print(f"{'sandbox':<8} {sandbox.state()}")
    from . import pnr
    print(f"{'orfs':<8} {pnr.flow_home()}")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m anabist", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("grade", help="grade a lab's reference or a student's design folder")
    g.add_argument("lab", help="lab folder or number (00, 01_current_generator, ...) or 'all'")
    g.add_argument("--design", help="design folder to grade (default: the lab's reference/)")
    g.add_argument("--form", choices=("short", "full"), default="short")
    g.add_argument("--fault", help="plant a named fault (see 'faults LAB')")
    g.add_argument("--mc", type=int, metavar="N", help="Monte Carlo samples (default: 30 short, 200 full)")
    g.add_argument("--rows", metavar="ID,...", help="grade only these rows (e.g. cg.lvs,cg.drc): "
                   "the benches no asked row needs are not run")
    g.add_argument("-q", "--quiet", action="store_true", help="no progress lines")
    g.set_defaults(func=_grade)
    lc = sub.add_parser("layout-check", help="a lab's layout checks (guard rings, dummies, shields), what each found")
    lc.add_argument("lab")
    lc.add_argument("--design", help="design folder (default: the lab's reference/)")
    lc.add_argument("-q", "--quiet", action="store_true")
    lc.set_defaults(func=_layout_check)
    f = sub.add_parser("faults", help="list a lab's planted faults")
    f.add_argument("lab")
    f.set_defaults(func=_faults)
    d = sub.add_parser("datasheet", help="regenerate labs/LAB/datasheet.md and its plots")
    d.add_argument("lab")
    d.add_argument("--form", choices=("short", "full"), default="short")
    d.add_argument("--mc", type=int, metavar="N")
    d.add_argument("-q", "--quiet", action="store_true")
    d.set_defaults(func=_datasheet)
    h = sub.add_parser("hand-analysis", help="regenerate specs/hand_analysis.md (Release 1 milestone)")
    h.add_argument("--check", action="store_true", help="only check that the committed file is up to date")
    h.add_argument("--freeze", action="store_true",
                   help="the milestone's one-time step: write specs/table.lock, pinning every limit")
    h.set_defaults(func=_hand)
    o = sub.add_parser("open", help="the one list of rows without a passing measurement in the short form")
    o.add_argument("--stored", action="store_true",
                   help="only the grades kept by this build's runs (a lab not graded since it changed is listed so)")
    o.add_argument("-q", "--quiet", action="store_true")
    o.set_defaults(func=_open)
    r = sub.add_parser("release", help="cut release N: README table and git tag, refused while a row is open")
    r.add_argument("n", type=int)
    r.set_defaults(func=_release)
    b = sub.add_parser("bench", help="kit load time (.lib vs the written-out section) and each lab's grade time")
    b.add_argument("--labs", default="all", help="labs to grade (comma-separated numbers, 'all' or 'none')")
    b.add_argument("--repeat", type=int, default=5, help="load-time runs per way and section (median)")
    b.add_argument("--no-lib-grades", action="store_true", help="skip grading each lab again with .lib")
    b.set_defaults(func=_bench)
    c = sub.add_parser("check", help="check the kit and the tools")
    c.set_defaults(func=_check)
    args = ap.parse_args(argv)
    try:
        return args.func(args)
    except AnabistError as e:
        print(f"anabist: {e}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return 130
    except Exception as e:  # a bug of ours: still one line, the traceback on demand
        if os.environ.get("ANABIST_DEBUG"):
            raise
        print(f"anabist: internal error {type(e).__name__}: {e} (ANABIST_DEBUG=1 shows the traceback)",
              file=sys.stderr)
        return 3


if __name__ == "__main__":
    sys.exit(main())
