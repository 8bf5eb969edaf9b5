"""Runs a design's script (a layout script, a tester) inside the sandbox (``python -I script_runner.py ...``).

    script_runner.py SCRIPT FUNC PARAMS.json OUT_FOLDER [json]

calls ``FUNC(params)`` of SCRIPT and writes the Tcl text it returns to OUT_FOLDER/body.tcl (or,
with ``json``, the dict or list it returns to OUT_FOLDER/body.json), and OUT_FOLDER/result.json:
{"ok": true} or {"error": "...", "line": N}. Whatever the script
prints goes to the log file the caller gave as stdout (limited in size by the sandbox).
Every exception, SystemExit and KeyboardInterrupt included, becomes the error and the line
of the script where it was raised. Nothing of anabist is imported here: this file runs alone.
"""

import json
import os
import runpy
import sys
import traceback


def main() -> int:
    script, func, params_path, out = sys.argv[1:5]
    want_json = sys.argv[5:6] == ["json"]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    sys.path.insert(0, root)                       # a script may use the project's own helpers
    with open(params_path) as f:
        params = json.load(f)
    result = {"ok": True}
    try:
        ns = runpy.run_path(script, run_name="anabist_layout")
        if not callable(ns.get(func)):
            result = {"error": f"defines no function {func}(params)", "line": None, "refuse": True}
        else:
            body = ns[func](params)
            if want_json:
                try:
                    text = json.dumps(body, allow_nan=True) if isinstance(body, (dict, list)) else None
                except (TypeError, ValueError):
                    text = None
                if text is None:
                    result = {"error": f"{func}(params) returned {type(body).__name__}, not a dict of "
                                       "numbers and text", "line": None}
                else:
                    with open(os.path.join(out, "body.json"), "w") as f:
                        f.write(text)
            elif not isinstance(body, str):
                result = {"error": f"{func}(params) returned {type(body).__name__}, not the Tcl text",
                          "line": None}
            else:
                with open(os.path.join(out, "body.tcl"), "w") as f:
                    f.write(body)
    except BaseException as e:                      # noqa: BLE001 - SystemExit too: one line
        tb = traceback.extract_tb(e.__traceback__)
        line = next((fr.lineno for fr in reversed(tb) if fr.filename == script), None)
        # an ordinary exception is the script's bug (its rows fail); leaving Python
        # (SystemExit), exhausting memory, recursion or the output limit refuses the design
        refuse = not isinstance(e, Exception) or isinstance(e, (MemoryError, RecursionError))
        if isinstance(e, OSError) and e.errno == 27:             # EFBIG: the sandbox's file limit
            msg, refuse = "printed or wrote more than the sandbox allows (64 MiB)", True
        else:
            msg = f"{type(e).__name__}: {e}"[:300]
        result = {"error": msg, "line": line, "refuse": refuse}
    try:
        sys.stdout.flush()
    except BaseException:                           # noqa: BLE001
        pass
    with open(os.path.join(out, "result.json"), "w") as f:
        json.dump(result, f)
    os._exit(0)


if __name__ == "__main__":
    main()
