# kuls_tscwls_x1: how it is sized

The sizes live in the cell's Hdl21 source, `cells/kuls_tscwls_x1/kuls_tscwls_x1.py`, each group with the reason
for it; the topology and the devices added to the paper's circuit (MI2P/MI2N, MCK) are explained in
`kuls/circuits/tscwls.py`. This page says how the numbers were found; it quotes no figure of its own (the figures
are in the reports, each generated from a result file).

1. **A seeded search on the schematic.** `make sizing` (kuls.char.sizing) draws a fixed count of candidates from
   the space in `cells/kuls_tscwls_x1/search.yaml` (total width log-uniform in a range, length from a list, per
   device) with a fixed seed, refines the best ones by seeded neighbours for a fixed number of rounds, and bisects
   the best few for their lowest converting VDDL at the three corners of the targets (mos_tt 27 °C, mos_ss 27 °C,
   mos_sf −25 °C with VDDL −10 % and VDD +10 %). Each internal node carries a wiring allowance. The report,
   `reports/sizing_kuls_tscwls_x1.md`, states the size of the search and lists the finalists beside the committed
   sizing (the search's first candidate).
2. **Layout constraints.** The VDDL PMOS are limited to two fingers of MI1P and one of MI2P (each at most the PMOS
   row's height): every finger in the VDDL well widens the cell by a gate pitch. Fingers narrower than a contact
   need a dogbone (a wider pitch), so the small VDD-side PMOS were widened to a contact's width where that left the
   schematic's lowest VDDL unchanged.
3. **Through layout and extraction.** The chosen sizes go through `make cells drc lvs lvs-magic pex`, then the
   paper's bench, `make vmin` and `make mc` on the extracted netlist; those results (`reports/results/`) are the
   figures the report and the pending list quote.
4. **What the extracted cell showed that the search could not.** The search's screen runs transients of a few
   microseconds; the bench's static run holds each input level for 0.1 s. In that hold VC drooped while A was low
   and the cell drew microwatts, which is why MCK was added and MC3 narrowed (the Hdl21 source says by how much).
   The search now runs the static hold on its finalists too.

Reproduce (about 20 minutes at 5 parallel ngspice runs):

    make sizing CELL=kuls_tscwls_x1 NUM_CORES=5

**Why the committed sizing is not the search's top-ranked candidate.** The search's cost adds soft terms for the
delay and energy at VDDL 0.4 V on the schematic; every finalist in the report reaches the same lowest VDDL at the
three corners as the committed sizing (the figure the cell is judged by) and differs from it by a few tenths of a
nanosecond and a few femtojoules there, less than the wiring allowance's own uncertainty. The committed sizing is
the one that went through layout, extraction, the static holds and both Monte Carlo runs; the finalists' narrow
MB1P/MB1N (under a contact's width) would need dogbones, a wider pitch in the PT and NT rows.
