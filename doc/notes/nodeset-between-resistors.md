# Nodesets on nodes between resistor bodies

The first pad across Tow-Thomas B's summing nodes was four unit resistors in series, with three nodes between them that only rppd bodies touched. Every mismatch sample of the trim testbench then failed in its AC run with "doAnalyses: out of memory", after ngspice warned that the element a .nodeset needs is not in the matrix and that KLU cannot create it (whole sign-off run of signoff/illtrim.toml, seeds 1 to 10 at tt). The samples start from a .nodeset on every node of the corner's operating point without mismatch, and the runs without mismatch, which carry only the output nodesets, were not affected.

Run by hand on a copy of the first sample's deck, the AC run finished once the three nodes' nodesets were left out, and failed as before with only the bodies' thermal nodes left out. Where ngspice loses the element was not traced. The three nodes are the only ones in the deck that nothing but rppd bodies touches.

The pad is now one rppd of four unit lengths, so it adds no node. The trim testbench still writes a .nodeset for every node, so a future node that only rppd bodies touch will fail the same way, and loudly.
