res_xhigh_po on the combined model set
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Bias 35 squares of each fixed-width cell at 0.1 V
va1 a1 0 0.1
x1 a1 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=12.25
va2 a2 0 0.1
x2 a2 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=24.15
va3 a3 0 0.1
x3 a3 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=49.35
va4 a4 0 0.1
x4 a4 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=99.75
va5 a5 0 0.1
x5 a5 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=200.55

* Repeat the sizes with the generic w, l cell
vb1 b1 0 0.1
x11 b1 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=12.25
vb2 b2 0 0.1
x12 b2 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=24.15
vb3 b3 0 0.1
x13 b3 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=49.35
vb4 b4 0 0.1
x14 b4 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=99.75
vb5 b5 0 0.1
x15 b5 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=200.55

* Add the 0.35 um by 100 um resistor
vc1 c1 0 0.1
x6 c1 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100

.control
set num_threads=1
echo "R in kohm at 0.1 V, 35 squares at each width; last column 0.35 um by 100 um"
echo "temp cell w=0.35 0.69 1.41 2.85 5.73 0p35x100"

* Sweep the three temperatures
foreach t -25 27 75
  option temp=$t
  op
  let a1 = -1e-4/i(va1)
  let a2 = -1e-4/i(va2)
  let a3 = -1e-4/i(va3)
  let a4 = -1e-4/i(va4)
  let a5 = -1e-4/i(va5)
  let b1 = -1e-4/i(vb1)
  let b2 = -1e-4/i(vb2)
  let b3 = -1e-4/i(vb3)
  let b4 = -1e-4/i(vb4)
  let b5 = -1e-4/i(vb5)
  let c1 = -1e-4/i(vc1)
  echo "$t fixed $&a1 $&a2 $&a3 $&a4 $&a5 $&c1"
  echo "$t generic $&b1 $&b2 $&b3 $&b4 $&b5"
  destroy all
end
.endc
.end
