"""Corpus: a layout script with a syntax error."""


def tcl(params)
    return ""
