* corpus: a small Lab 1 design (one of each kit device) with one thing wrong
.param w=2 l=0.15 n1=2 n2=1 iref=62.5u
