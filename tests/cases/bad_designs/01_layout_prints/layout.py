"""Corpus: a layout script that prints gigabytes."""


def tcl(params):
    while True:
        print("x" * 1000000)
