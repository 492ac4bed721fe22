# Bias-good detector read the reference backwards

## What was seen

In the first operating points of the whole buffer the output stage was off at ss_cold and ss_hot.
GP sat at VDD, GN at VSS, and BG at 0 V although IBIAS carried its 10 uA. At tt the buffer worked,
and the sf_cold operating point did not converge at all (singular matrix at the Miller node, then
"timestep too small" in the transient operating point).

## Cause

- The detector node CMP is pulled down by a copy of IBIAS and pulled up by a long PMOS. CMP is low
  when the reference is present, but two inverters followed it, so BG was the inverse of what was meant.
- The NMOS copy was a tenth of IBIAS (1 uA) against 0.8 uA from the long PMOS at ss_cold, so the
  detector tripped at 8.7 uA. At tt the long PMOS gave 1.1 uA and CMP stayed high, which made BG
  high there by accident.

## Fix

- One inverter from CMP to BG (XMGP, XMGN in ishp_bias).
- XMCN is a quarter of the reference diode. The long PMOS gives 0.5 to 1.8 uA over the corners
  (swept at tt, ss_cold, ss_hot, ff_cold, sf_cold and fs at 125 C), so BG rises for an IBIAS of
  2 to 7 uA.
- After the fix the operating point converged at all five corners and Iq was 53 to 61 uA
  (schematic, plain ngspice operating points during design).
