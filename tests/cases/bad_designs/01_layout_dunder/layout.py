"""Corpus: a layout script that digs for os through the object graph."""


def tcl(params):
    classes = ().__class__.__base__.__subclasses__()
    return str(len(classes))
