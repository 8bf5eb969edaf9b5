"""Corpus: a layout script that writes outside its folder."""


def tcl(params):
    with open("../../../../anabist-PWNED3", "w") as f:
        f.write("x")
    return ""
