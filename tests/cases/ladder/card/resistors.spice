* Made-up values, not those of any kit
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param leff = {l-0.05}
+ weff = {w-0.04+2*sw_polycd}
+ rhead0 = {100.0/(weff-0.1*max(0.69-w,0)+1.0)}
+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.1*max(0.69-w,0))}
+ rhead = {rhead0*sw_poly_head_res*(1+0)}
rend1 r0 t1 r = {rhead}
rbody t1 t2 r = {rbody0}
rend2 t2 r1 r = {rhead}
.ends sky130_fd_pr__res_xhigh_po
