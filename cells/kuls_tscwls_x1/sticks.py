"""Stick diagram of kuls_tscwls_x1 (units only: Metal2 tracks of 0.48 um in x, Metal1 tracks of 0.42 um in y).

Floorplan (left to right; the device sizes come from the CDL):
- zone L (left): p-substrate, must stay clear of wells (a kit neighbour's VDD NWell reaches into it).
  NB row: MC2 (2 fingers, gate A) sharing its source with MI1N.
- zone V: the VDDL NWell with MI1P (row VL) over MI1N (row NB), one poly line (gate A, contact in the gap,
  which is also the pin A); VDDL tap above MI1P; a Metal2 riser ties MI1P's source to both VDDL stripes.
- zone G: p-substrate gap (>= NW.b1) between the VDDL well and the VDD well. NB row: MC6 + MC1 (gate VINB,
  one poly bar, contact in the gap fed by a Metal1 bar from the input inverter's output).
- zone P: the VDD NWell. PB row: MC4 MC3 MC5 (VC VDD VM VN); PT row: MC7 MB1P | MB2P;
  NT row: MB1N | MB2N under MB1P | MB2P (one poly line each, contact in the top gap).
Nets across the halves go on Metal2 risers: VC (MC2 -> MC4 -> MC7 gate), VZ (MC6 -> MC7/MB1 gate),
VOB (MC5 gate <- MB1 drain -> MB2 gate), VDDL (both stripes).
"""
from kuls.sticks import Gate, Stick, chain, route

# Metal1 track heights used below (y = k * 0.42 um); fractional tracks are gap positions set by the
# contact/poly rules around them. Metal2 x positions are tracks of 0.48 um.
Y_A = 4            # bottom gap: input poly bar, pin A bar and the VINB bar (1.68 um)
Y_VC = 1.3095      # Metal2 VC run along the bottom NMOS row (0.55 um)
Y_VZ_LO = 2.5      # Metal2 joining MC6's drain columns (1.05 um)
Y_VINB = 2.857     # MC6/MC1 gate contact, low in the gap so PB's poly clears it (1.20 um)
Y_VN = 4.05        # Metal1 VN run under the PB row (1.70 um)
Y_VZ_TOP = 12.74   # VZ Metal2 run onto MC7's drain (5.35 um)
Y_MC5 = 6.4286     # MC5 gate contact, above the PB row (2.70 um)
Y_VM = 7.5714      # MC3/MC4 gate contact, above MC5's (3.18 um)
Y_MC7 = 11         # MC7 gate contact, below the PT row (4.62 um)
Y_TOPGAP = 14.31   # top gap: MB1 / MB2 gate contacts (6.01 um)
X_VL = 5.21        # MI1P's first column: its Activ NW.c inside a VDDL well NW.b1 from a neighbour's well
X_P = 14.0625      # first PMOS column of the VDD well (NW.b1 right of the VDDL well)
X_A_END = 2.75     # pin A's Metal1 runs left past Metal2 track 3 (endcap room for a Via1 on track 3)

STICK = Stick(
    cell="kuls_tscwls_x1",
    chains=(
        chain("VL", "VDDL", "MI1P", x=X_VL),
        chain("NB", "VSS", "MC2", "MI1N", align=("MI1N.S", "MI1P.S")),
        chain("NB", "VSS", "MC6", "MC1", align=("MC6.S", "MI1N.S[-1]+")),
        chain("PB", "VDD", "MC4", "MC3", "MC5", x=X_P),
        chain("PT", "X", "MB2P", x=X_P),
        chain("PT", "VZ", "MC7", "MB1P", align=("MC7.D", "MB2P.S+")),
        chain("NT", "X", "MB2N", align=("MB2N.D", "MB2P.D")),
        chain("NT", "VSS", "MB1N", align=("MB1N.D", "MB1P.D")),
    ),
    gates=(
        Gate("MI1N", side="in", over="L", y=Y_A),
        Gate("MI1P", share="MI1N"),
        Gate("MC2", share="MI1N"),
        Gate("MC6", side="in", over="L", y=Y_VINB),
        Gate("MC1", share="MC6"),
        Gate("MC3", side="out", over="R", y=Y_VM),
        Gate("MC4", share="MC3"),
        Gate("MC5", side="out", over="R", y=Y_MC5),
        Gate("MC7", side="out", over="L", y=Y_MC7),
        Gate("MB1P", side="in", over="L", y=Y_TOPGAP),
        Gate("MB1N", share="MB1P"),
        Gate("MB2P", side="in", over="R", y=Y_TOPGAP),
        Gate("MB2N", share="MB2P"),
    ),
    routes=(
        route("A", "M1", ("MI1N.G", Y_A), (X_A_END, Y_A)),
        route("VINB", "M1", ("MI1N.D*", "MI1N.D*"), ("MI1P.D*", "MI1P.D*")),
        route("VINB", "M1", ("MI1N.D*", Y_A), ("@MC6.G", Y_A), ("MC6.G", "MC6.G")),
        route("VC", "M2", ("MC2.D", Y_VC), ("@MC4.D", Y_VC), ("MC4.D", "MC4.D"), ("@MC4.D", "MC7.G"),
              ("MC7.G", "MC7.G")),
        route("VN", "M1", ("MC1.D", "MC1.D"), ("MC1.D", Y_VN), ("MC5.D", Y_VN), ("MC5.D", "MC5.D")),
        route("VZ", "M2", ("MC6.D*", Y_VZ_LO)),
        route("VZ", "M2", ("@MC6.D", Y_VZ_LO), ("@MC6.D", Y_VZ_TOP), ("MC7.D", Y_VZ_TOP)),
        route("VZ", "M1", ("MC7.D", "MC7.D"), ("MC7.D", Y_TOPGAP), ("MB1P.G", Y_TOPGAP)),
        route("VM", "M1", ("MC3.D", "MC3.D"), ("MC3.G", "MC3.G")),
        route("VOB", "M2", ("MC5.G", "MC5.G"), ("@MC5.G", Y_TOPGAP), ("MB1P.D", Y_TOPGAP)),
        route("VOB", "M2", ("MB2P.G", "MB2P.G"), ("@MC5.G", Y_TOPGAP)),
        route("VOB", "M1", ("MB1P.D", "MB1P.D"), ("MB1N.D", "MB1N.D")),
        route("X", "M1", ("MB2P.D", "MB2P.D"), ("MB2N.D", "MB2N.D")),
    ),
    pins=(("A", "MI1N.G"), ("X", "MB2P.D")),
    vddl=("MI1P.S",),
)
