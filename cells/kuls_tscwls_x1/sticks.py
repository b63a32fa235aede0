"""Stick diagram of kuls_tscwls_x1 (units only: integer Metal2 tracks of 0.48 um in x, integer Metal1 tracks of
0.42 um in y, and symbolic positions that kuls.layout.gen resolves from the frame and the rules; see kuls.sticks).

Floorplan (left to right; device sizes and finger counts come from the CDL):
- zone L (left 2.04 um): p-substrate, no well (a kit neighbour's VDD NWell reaches 0.24 into it).
  NB row: MC2 (gate A), sharing its source column with MI1N.
- zone V: the VDDL NWell, as far left as NW.b1 from a kit neighbour's well allows (``NBR_WELL+``). MI1P (row VL) over MI1N (row NB): one poly bar in the gap joins every input gate
  (MI1P, MI1N, MC2) with one contact, which is also the start of pin A (Metal1, running left over MC2).
  MI1P's drains and MI1N's drains meet through the gap (VINB); a Metal1 bar in the gap carries VINB right.
  The VDDL tap sits in the same well (above the VDD rail when MI1P is too tall for it below); Metal2 risers
  from every MI1P source tie it and both VDDL stripes.
- zone G (>= NW.b1 = 1.8 um of p-substrate): NB row MC6 + MC1 (gate VINB, one poly bar, contact low in the gap).
- zone P: the VDD NWell, starting NW.b1 right of the VDDL well (``VDDL_WELL+``).
  PB row: MC4 (2 fingers) MC3 MC5 -> VDD VC VDD VM VN; the MC3/MC4 (VM) contact stacked over MC5's (VOB).
  PT row: MB2P (X, the pin) | MC7 MB1P; NT row: MB2N (one poly with MB2P) | MB1N (contact bar shared with MB1P).
  Pin X = the MB2P/MB2N drain column (on its nearest Metal2 track) plus a Metal1 bar left of MB2N's drain that
  holds a Via1 on the next track, so the router reaches X from two Metal2 tracks.
Nets across the halves ride Metal2 risers over the VDD rail: VC (MC2 -> MC4 -> MC7 gate), VZ (MC6 -> MC7 drain,
then Metal1 to MB1's gate), VOB (MC5 gate <- MB1 drain, MB2 gate), VDDL (both stripes). VN runs on Metal1 in
the bottom gap from MC1 to MC5.
"""
from kuls.sticks import Gate, Stick, chain, route

# Positions are integer tracks (Metal1 y = k * 0.42 um, Metal2 x = k * 0.48 um) or symbolic positions that
# kuls.layout.gen resolves from the frame and the rule table (kuls.sticks documents each).
Y_A = 4              # bottom gap: input poly bar, pin A bar and the VINB bar (track 4)
Y_VN = 4             # Metal1 VN run in the bottom gap, under the PB row (same track as Y_A, right of it)
Y_MC7 = 11           # MC7 gate contact, below the PT row
Y_X = 16             # pin X's second Metal1 bar (NT row, left of MB2N's drain column)
Y_VC = "above:VSS"   # Metal2 VC run along the bottom NMOS row: its Via1's Metal1 just clears the VSS rail
Y_VZ_LO = "above:VC"  # VZ leaves MC6's first drain column for Metal2 just above the VC run (Metal2 space)
X_A_END = "via:-2"   # pin A's Metal1 runs left just far enough for a Via1 two Metal2 tracks left of its contact
X_X_END = "via:-1"   # pin X's bar runs left just far enough for a Via1 on the Metal2 track left of MB2N's drain
# top gap: MB1's contact at the gap position (clear of MB1P's Activ, of the MC7 gate poly, of the VDD strip under
# it); MB2's contact on the same line ("with:MB1P"), the VZ and VOB wires at the contacts' height

STICK = Stick(
    cell="kuls_tscwls_x1",
    chains=(
        chain("VL", "VDDL", "MI1P", align=("MI1P.S", "NBR_WELL+")),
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
        Gate("MB1P", side="in", over="L"),
        Gate("MB1N", share="MB1P"),
        Gate("MB2P", side="in", over="R", y="with:MB1P"),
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
        route("VZ", "M1", ("MC7.D", "MC7.D"), ("MC7.D", "MB1P.G"), ("MB1P.G", "MB1P.G")),
        route("VM", "M1", ("MC3.D", "MC3.D"), ("MC3.G", "MC3.G")),
        route("VOB", "M2", ("MC5.G", "MC5.G"), ("@MC5.G", "MB1P.G"), ("MB1P.D", "MB1P.G")),
        route("VOB", "M2", ("MB2P.G", "MB2P.G"), ("@MC5.G", "MB2P.G")),
        route("VOB", "M1", ("MB1P.D", "MB1P.D"), ("MB1N.D", "MB1N.D")),
        route("X", "M1", ("MB2P.D", "MB2P.D"), ("MB2N.D", "MB2N.D")),
        route("X", "M1", ("MB2N.D", Y_X), (X_X_END, Y_X)),
    ),
    pins=(("A", "MI1N.G"), ("X", "MB2P.D")),
    vddl=("MI1P.S",),
)
