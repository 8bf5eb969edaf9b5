"""Corpus: a layout script with a bug."""


def tcl(params):
    return "box 0 0 %d 1" % params["no_such_size"]
