* whole-stage rig with the specified SAR load, 2 pF of cap_cmim on each output
.include $ROOT/bench/rig_core.inc

xsarp OUTP 0 cap_cmim w=36.5u l=36.5u
xsarn OUTN 0 cap_cmim w=36.5u l=36.5u
