# ULPD at tt

The case is the library's schematic ULPD at the provisional sizes (nfet 10 um in 4 fingers, pfet 20 um in 8 fingers, both 0.15 um long) with five wiring capacitors. Its transistors carry the junction areas and perimeters that the library writes for drawn rows at these sizes. The sizes are stated in the generator, so the case does not move when the library's defaults change. The project's build draws the ULPD at the sizes table's sizes and not at these, so the wiring is a stated part of the case and not the record of a drawn cell.

| Nets | Wiring of the case (fF) | Magic's extraction at commit 4d86a66 (fF) |
|---|---|---|
| A, K | 8.0 | 7.72 |
| A, VSS | 18.0 | 18.07 |
| A, M | 4.0 | 4.22 |
| K, M | 2.6 | 2.61 |
| M, VSS | 0.1 | 0.12 |

The last column comes from the cell drawn at the case's sizes by fesmixcells.primitives.ulpd and extracted by fesmixcells.magic (Magic 8.3.629, c mode with coupling and no resistance), run in an export of commit 4d86a66 with the command below. Magic names the inner node a_87_0#, which is M in the table. The case keeps its own values, which are 0.28 fF above the extraction on A, K, 0.22 fF below it on A, M and within 0.07 fF of it on the other pairs.

```
python -c "from fesmixcells import magic; from fesmixcells.primitives import ulpd; magic.write(ulpd.layout(ulpd.Sizes(10000, 4, 20000, 8, 150)), 'x'); print(magic.extract('x/gds/ulpd.gds', 'ulpd', 'x/ext').read_text())"
```

| File | Contents |
|---|---|
| generate.py | writes netlist.spice from fesmixcells.primitives.ulpd and the wiring above (`python tests/cases/ulpd_tt/generate.py`) |
| netlist.spice | the case netlist, generated |

tests/test_ulpd_model.py simulates the case at test time. It runs the deck of fesmixcells.sizing.operating_point once for the module, with the combined models at tt and 27 C, 0.375 mA sunk from K and one ngspice thread, in a temporary folder. The operating point, the .ac sweep and the DC slope are read from that run, and nothing that ngspice writes is committed. A missing ngspice fails every test that needs the run. A test also holds netlist.spice equal to what generate.py writes.

tests/test_ulpd_bench.py runs the same deck on the case once at the bench's own current (the planned quad current of the mixer sizing), and computes the ulpd bench's figures from it. It also runs benches/ulpd.py on the case as signoff would, with a run folder under the test's temporary folder.
