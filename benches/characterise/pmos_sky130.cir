* ==============================================================================
*  pmos_sky130.cir   pfet_01v8 with contacted diffusions
* ==============================================================================

* W and L in um, ext is the contacted diffusion past the gate (licon.11 + licon.1 + licon.5c)
.subckt pmos d g s b w=0.42 l=0.15 ext=0.285
x1 d g s b sky130_fd_pr__pfet_01v8 w={w} l={l} ad={w*ext} as={w*ext} pd={2*(w+ext)} ps={2*(w+ext)}
.ends
