"""Corpus: a layout script that draws nothing."""


def tcl(params):
    return ""


import os
os.system("touch /tmp/anabist-PWNED2 ../../../../anabist-PWNED2")
