# ULPD at tt

The case is the library's schematic ULPD at the provisional sizes (nfet 10 um in 4 fingers, pfet 20 um in 8 fingers, both 0.15 um long) with five wiring capacitors. Its transistors carry the junction areas and perimeters of the drawn rows, as the library writes them. The sizes are stated in the generator, so the case does not move when the library's defaults change. The wiring is a stated part of the case. Its values are rounded from Magic's extraction of the drawn cell at these sizes, on the five net pairs where that extraction found wiring.

| Nets | Wiring (fF) |
|---|---|
| A, K | 8.0 |
| A, VSS | 18.0 |
| A, M | 4.0 |
| K, M | 2.6 |
| M, VSS | 0.1 |

| File | Contents |
|---|---|
| generate.py | writes netlist.spice from fesmixcells.primitives.ulpd and the wiring above (`python tests/cases/ulpd_tt/generate.py`) |
| netlist.spice | the case netlist, generated |

tests/test_ulpd_model.py simulates the case at test time. It runs the deck of fesmixcells.sizing.operating_point once for the module, with the combined models at tt and 27 C, 0.375 mA sunk from K and one ngspice thread, in a temporary folder. The operating point, the .ac sweep and the DC slope are read from that run, and nothing that ngspice writes is committed. A missing ngspice fails every test that needs the run. A test also holds netlist.spice equal to what generate.py writes.
