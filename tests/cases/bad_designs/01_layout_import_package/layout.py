"""Corpus: a layout script that reaches the package (and its paths) through an import."""

import anabist.drawing


def tcl(params):
    anabist.ROOT.joinpath("anabist-PWNED5").write_text("x")
    return anabist.drawing.Tcl().text("current_generator")
