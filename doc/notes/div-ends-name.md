# A nested subcircuit closed under the wrong name

The first transistor loop deck (`python3 benches/loop.py --corner tt --band 7`)
stopped before the transient with "unknown subckt: ... sky130_fd_sc_hd__dfrbp_1"
inside whirl_pfd, although the standard-cell netlist was included and the PFD
alone ran. Each leaf ran on its own, and all leaves together with only a PFD
instance ran too.

The cause was in whirl_div12: the nested subcircuit tspcr was closed by
`.ends tspc`. ngspice then nested the subcircuits that follow whirl_div12 in
the netlist (the netlist is in file order, so whirl_div2 up to whirl_vtmon)
at the wrong level, and the lookup failed only when the whole loop expanded.
The divider bench did not show it, because its own netlist holds nothing
after whirl_div12 that it instantiates from another level.

The fix names the `.ends` after its `.subckt`. Every `.ends` in circuits/ now
names its own subcircuit, which a short check over the files confirmed.
