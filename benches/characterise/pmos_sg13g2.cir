* ==============================================================================
*  pmos_sg13g2.cir   sg13_lv_pmos with contacted diffusions
* ==============================================================================

* W and L in um, ext is the contacted diffusion past the gate (Cnt.f + Cnt.a + Cnt.c).
* The kit's subcircuit takes SI units, so every size is scaled here.
.subckt pmos d g s b w=0.42 l=0.13 ext=0.34
x1 d g s b sg13_lv_pmos w={w*1e-6} l={l*1e-6} ng=1 ad={w*ext*1e-12} as={w*ext*1e-12}
+ pd={2*(w+ext)*1e-6} ps={2*(w+ext)*1e-6}
.ends
