* a resistor written as the kit writes res_xhigh_po

.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
* Effective length and width
+ 
.param  leff = {l-0.0592}
+ weff = {w-0.056}
* a comment between continuations
+ bp2 = -0.1228 ;  an inline comment
+ rhead = {188.2/(weff+1.41)}
+ rbody = {2000*leff/weff}

rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}

rbody t1 t2 resbody r = {rbody*(1-bp2+bp2*sqrt(1+(abs(v(t1,t2)))**2))*
+ (1+0*v(sub,r1)) }

.model resbody r tc1 = {-1.47e-3-5e-7*sw_rs} tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25

.ends sky130_fd_pr__res_xhigh_po

.subckt  sky130_fd_pr__res_high_po r0 r1 b mult=1
rbody r0 r1 rbody_model w = {w} l = {l}
.ends sky130_fd_pr__res_high_po
