# ULPD at tt

These files are the output of the `ulpd` bench of signoff/primitives.toml (benches/ulpd.py) at the tt corner, on the ULPD cell extracted by signoff, from the run of `signoff run signoff/primitives.toml --only spec` at the commit that added them. They were copied from the run folder unchanged, apart from the names.

| File | Contents |
|---|---|
| netlist.spice | the extracted cell that the bench simulated (cells.spice in the run folder) |
| ngspice_output.txt | what ngspice printed, with the operating point of every device (ngspice.log) |
| ac.txt | frequency, real and imaginary v(K) for a unit AC current sunk from K |
| dc.txt | sunk current and v(K) at 0.99, 1 and 1.01 times the bias |
