* three-input capacitive divider onto one bulk net, with a ground leg to ref
.subckt mibd_div in1 in2 in3 ref bulk

* 25.8 um square is 1.0 pF at 1.5 fF/um2
* twice the first cut's plate halves the bulk's own capacitance against the
* divider, and with it the step in gm across the stacks' corner
* the top plate faces the bulk, the bottom plate and its substrate
* parasitic face the low-impedance inputs
xc1 bulk in1 cap_cmim w=25.8u l=25.8u
xc2 bulk in2 cap_cmim w=25.8u l=25.8u
xc3 bulk in3 cap_cmim w=25.8u l=25.8u

xr1 in1 bulk pseudo_res
xr2 in2 bulk pseudo_res
xr3 in3 bulk pseudo_res

* ground leg, a fourth stack to ref (vcm) with no plate
* the bulk's own capacitance has no conductance beside it, so the weights
* stepped by about 12 percent across the stacks' corner and lagged; this
* leg stands beside that capacitance in about the inputs' ratio, so the
* weights stay flat from DC up, at every corner because it is the same stack
xr4 ref bulk pseudo_res
.ends mibd_div
