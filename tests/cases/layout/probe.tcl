# A small cell for the core's layout tests: an nfet (2 fingers of 2 um, L=0.5),
# a res_high_po_0p35 (L=3.5) and a 10x10 um MiM cap, wired on metal1/2/3.
proc pb {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }
proc place {cn x y} { box ${x}um ${y}um ${x}um ${y}um; return [getcell $cn child 0 0] }
proc pin {name layer x1 y1 x2 y2 idx} { box ${x1}um ${y1}um ${x2}um ${y2}um; label $name c $layer; port make $idx }
set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 2 botc 0]
set res  [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 3.5]
set cap  [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10]
load probe
set iM [place $nfet 0 0]; set iR [place $res -3 4]; set iC [place $cap 10 0]
foreach {i n} [list $iM XM1 $iR XR1 $iC XC1] { select cell $i; identify $n }
pb metal1 -0.625 1.005 0.625 1.235 ; pb metal1 -0.1 1.005 0.1 2.6
pb metal1 -0.905 -1.9 -0.675 -1.155; pb metal1 0.675 -1.9 0.905 -1.155; pb metal1 -0.905 -2.1 0.905 -1.9
pb metal1 -0.2 -0.35 0.2 0.05; pb via1 -0.13 -0.28 0.13 -0.02; pb metal2 -0.2 -0.35 0.2 0.05
pb metal1 -3.2 0.3 -2.8 0.7;  pb via1 -3.13 0.37 -2.87 0.63; pb metal2 -3.2 -0.35 -2.8 0.7
pb metal2 -3.2 -0.35 14.89 0.05; pb metal2 14.39 -0.4 14.89 0.1; pb via2 14.5 -0.29 14.78 -0.01
pb metal1 -3.125 7.5 -2.875 7.8; pb metal4 9 -1 11 1; pb locali 1.275 -0.5 1.445 0.5
pin G metal1 -0.1 2.4 0.1 2.6 1; pin VSS metal1 -0.905 -2.1 0.905 -1.9 2; pin VDD metal1 -3.125 7.5 -2.875 7.8 3
pin OUT metal4 9 -1 11 1 4;      pin D metal2 5 -0.35 6 0.05 5;           pin VSUB locali 1.275 -0.5 1.445 0.5 6
