"""Stick diagram of kuls_tscwls_x1 (units only: Metal2 tracks of 0.48 um in x, Metal1 tracks of 0.42 um in y).

Floorplan (left to right; device sizes and finger counts come from the CDL):
- zone L (left 2.04 um): p-substrate, no well (a kit neighbour's VDD NWell reaches 0.24 into it).
  NB row: MC2 (gate A), sharing its source column with MI1N.
- zone V: the VDDL NWell. MI1P (row VL) over MI1N (row NB): one poly bar in the gap joins every input gate
  (MI1P, MI1N, MC2) with one contact, which is also the start of pin A (Metal1, running left over MC2).
  MI1P's drains and MI1N's drains meet through the gap (VINB); a Metal1 bar in the gap carries VINB right.
  The VDDL tap sits in the same well (above the VDD rail when MI1P is too tall for it below); Metal2 risers
  from every MI1P source tie it and both VDDL stripes.
- zone G (>= NW.b1 = 1.8 um of p-substrate): NB row MC6 + MC1 (gate VINB, one poly bar, contact low in the gap).
- zone P: the VDD NWell, starting NW.b1 right of the VDDL well (``VDDL_WELL+``).
  PB row: MC4 (2 fingers) MC3 MC5 -> VDD VC VDD VM VN; the MC3/MC4 (VM) contact stacked over MC5's (VOB).
  PT row: MB2P (X, the pin) | MC7 MB1P; NT row: MB2N (one poly with MB2P) | MB1N (contact bar shared with MB1P).
Nets across the halves ride Metal2 risers over the VDD rail: VC (MC2 -> MC4 -> MC7 gate), VZ (MC6 -> MC7 drain,
then Metal1 to MB1's gate), VOB (MC5 gate <- MB1 drain, MB2 gate), VDDL (both stripes). VN runs on Metal1 in
the bottom gap from MC1 to MC5.
"""
from kuls.sticks import Gate, Stick, chain, route

# Metal1 track heights used below (y = k * 0.42 um); fractional tracks are gap positions set by the
# contact/poly rules around them. Metal2 x positions are tracks of 0.48 um.
Y_A = 4            # bottom gap: input poly bar, pin A bar and the VINB bar (1.68 um)
Y_VC = 1.3095      # Metal2 VC run along the bottom NMOS row (0.55 um)
Y_VZ_LO = 2.5      # VZ leaves MC6's first drain column for Metal2 here (1.05 um)
Y_VN = 4.05        # Metal1 VN run under the PB row (1.70 um)
Y_MC7 = 11         # MC7 gate contact, below the PT row (4.62 um)
Y_TOPGAP = 14.31   # top gap: MB1 / MB2 gate contacts (6.01 um)
X_VL = 5.21        # MI1P's first column: its Activ NW.c inside a VDDL well NW.b1 from a neighbour's well
X_A_END = 2.75     # pin A's Metal1 runs left past Metal2 track 3 (endcap room for a Via1 on track 3)

STICK = Stick(
    cell="kuls_tscwls_x1",
    chains=(
        chain("VL", "VDDL", "MI1P", x=X_VL),
        chain("NB", "VSS", "MC2", "MI1N", align=("MI1N.S", "MI1P.S")),
        chain("NB", "VSS", "MC6", "MC1", align=("MC6.S", "MI1N.S[-1]+")),
        chain("PB", "VDD", "MC4", "MC3", "MC5", align=("MC4.S", "VDDL_WELL+")),
        chain("PT", "X", "MB2P", align=("MB2P.D", "MC4.S")),
        chain("PT", "VZ", "MC7", "MB1P", align=("MC7.D", "MB2P.S+")),
        chain("NT", "X", "MB2N", align=("MB2N.D", "MB2P.D")),
        chain("NT", "VSS", "MB1N", align=("MB1N.D", "MB1P.D")),
    ),
    gates=(
        Gate("MI1N", side="in", over="L", y=Y_A),
        Gate("MI1P", share="MI1N"),
        Gate("MC2", share="MI1N"),
        Gate("MC6", side="in", over="L"),
        Gate("MC1", share="MC6"),
        Gate("MC3", side="out", over="R", above="MC5"),
        Gate("MC4", share="MC3"),
        Gate("MC5", side="out", over="R"),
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
        route("VZ", "M1", ("MC6.D*", "clear")),
        route("VZ", "M2", ("MC6.D", Y_VZ_LO), ("@MC6.D", "MC7.D"), ("MC7.D", "MC7.D")),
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
