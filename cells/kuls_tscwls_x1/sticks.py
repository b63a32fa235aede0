"""Stick diagram of kuls_tscwls_x1 (units only: integer Metal2 tracks of 0.48 um in x, integer Metal1 tracks of
0.42 um in y, and symbolic positions that kuls.layout.gen resolves from the frame and the rules; see kuls.sticks).

Floorplan (left to right; device sizes and finger counts come from the CDL):
- zone L: p-substrate (a kit neighbour's VDD NWell reaches up to 0.30 into it): MI1N's two fingers in the NB row,
  VINB | VSS | VINB, the right VINB column under MI1P's drain.
- zone V: the VDDL NWell, as far left as NW.b1 from a neighbour's well allows (``NBR_WELL+``). VL row:
  VINB | MI1P | VDDL | MI2P | VIN. MI1P and MI1N share one poly line (A, the pin: contact over MI1N's VSS
  column, Metal1 running left); MI2P, MI2N, MC6 and MC1 share one poly line (VINB) along the bottom gap.
- zone G (NW.b1 of p-substrate) and under the VDD well, NB row: VIN | MI2N | VSS | MC6 | VZ (VIN under MI2P's
  drain) and VN | MC1 | VSS | MC2 | VC (VC under MC4's drain).
- zone P: the VDD NWell. PB row: VN | MC5 | VM | MC3 | VDD | MC4 | VC; PT row: VZ | MC7 | VDD | MB1P | VOB and
  VDD | MB2P | X; NT row: VOB | MB1N | VSS and VSS | MB2N | X on the poly lines of MB1P and MB2P.
"""
from kuls.sticks import Gate, Stick, chain, route

Y_VINB = 4          # the bottom gap's Metal1 track: pin A (running left) and VINB's run (from MI1's drains
                    # right to the gates of MI2, MC6 and MC1) on one line, on the router's Metal1 grid
Y_VIN_LO = 1        # VIN's Metal2 jog from MI2N's drain to MI2P's, low in the NB row
Y_VN = 2            # VN's Metal2 run low in the NB row, from MC1's drain to under MC5's
Y_VSS_RAIL = 0      # MCK's gate contact tied down to the VSS rail
Y_VN_UP = 5         # ... and its Via1 onto MC5's drain below the PB row, clear of VOB's Via1 on MC5's gate above
X_A_END = "via:-2"  # pin A's Metal1 runs left (zone L is free) far enough for Via1s on two Metal2 tracks

STICK = Stick(
    cell="kuls_tscwls_x1",
    chains=(
        chain("VL", "VDDL", "MI1P", "MI2P", align=("MI1P.S[0]", "NBR_WELL+")),
        chain("NB", "VSS", "MI1N", "MI2N", align=("MI1N.D", "MI1P.D")),
        chain("NB", "VZ", "MC6", "MC1", "MCK", align=("MC6.D", "MI2N.D+")),
        chain("PB", "VC", "MC4", "MC3", "MC5", align=("MC4.D", "VDDL_WELL+")),
        chain("NT", "VC", "MC2", align=("MC2.S", "MI2P.D")),
        chain("PT", "VZ", "MC7", "MB1P", align=("MC7.D", "MC4.D")),
        chain("PT", "VDD", "MB2P", align=("MB2P.S", "MB1P.D+")),
        chain("NT", "VSS", "MB1N", align=("MB1N.D", "MB1P.D")),
        chain("NT", "VSS", "MB2N", align=("MB2N.D", "MB2P.D")),
    ),
    gates=(
        Gate("MI1N", side="in", over="L", y=Y_VINB),
        Gate("MI1P", share="MI1N"),
        Gate("MI2N", side="in", over="G", y=Y_VINB),
        Gate("MI2P", share="MI2N"),
        Gate("MC6", side="in", over="G", y=Y_VINB),
        Gate("MC1", side="in", over="G", y=Y_VINB),
        Gate("MC2", side="in", over="R"),
        Gate("MC3", side="in", over="G", y=Y_VINB),
        Gate("MC4", share="MC3"),
        Gate("MC5", side="out", over="L"),
        Gate("MC7", side="out", over="L"),
        Gate("MCK", side="in", over="G", pad="v"),
        Gate("MB1P", side="in", over="L"),
        Gate("MB1N", share="MB1P"),
        Gate("MB2P", side="out", over="R"),
        Gate("MB2N", share="MB2P"),
    ),
    routes=(
        route("A", "M1", ("MI1N.G", "MI1N.G"), (X_A_END, "MI1N.G")),
        route("VIN", "M2", ("MI2N.D", "MI2N.D"), ("@MI2N.D", Y_VIN_LO), ("@MI2P.D", Y_VIN_LO), ("MI2P.D", "MI2P.D"),
              ("@MI2P.D", "MC2.G"), ("MC2.G", "MC2.G")),
        route("VINB", "M1", ("MI1N.D*", "MI1N.D*"), ("MI1P.D*", "MI1P.D*")),
        route("VINB", "M1", ("@MI1N.D", Y_VINB), ("MI2N.G", Y_VINB), ("MC1.G", Y_VINB)),
        route("VC", "M1", ("MC2.D", "MC2.D"), ("MC2.D", "MC7.G"), ("MC7.G", "MC7.G")),
        route("VC", "M2", ("MC7.G", "MC7.G"), ("MC4.D", "MC4.D")),
        route("VN", "M2", ("MC1.D", Y_VN), ("MCK.S[1]", Y_VN)),
        route("VN", "M2", ("@MC5.D", Y_VN), ("MC5.D", Y_VN_UP)),
        route("VM", "M1", ("MCK.D", "MCK.D"), ("MCK.D", "MC3.G")),
        route("VSS", "M1", ("MCK.G", "MCK.G"), ("@MCK.G", Y_VSS_RAIL)),
        route("VZ", "M2", ("MC6.D", "MC6.D"), ("@MC6.D", "MB1P.G"), ("MC7.D", "MB1P.G")),
        route("VZ", "M1", ("MC7.D", "MB1P.G"), ("MB1P.G", "MB1P.G")),
        route("VM", "M1", ("MC3.D", "MC3.D"), ("MC3.D", "MC3.G")),
        # MC5's gate riser meets MB1P's drain column at MB2's gate height: straight while MC7 + MB1P span as much
        # as MC4 + MC3 (all L = 0.13 in the committed sizes), a jog when the CDL gives them other lengths
        route("VOB", "M2", ("MC5.G", "MC5.G"), ("@MC5.G", "MB2P.G"), ("@MB1P.D", "="), ("MB1P.D", "MB1P.D")),
        route("VOB", "M1", ("MB1P.D", "MB1P.D"), ("MB1N.D", "MB1N.D")),
        route("VOB", "M2", ("@MB1P.D", "MB2P.G"), ("MB2P.G", "MB2P.G")),
        route("X", "M1", ("MB2P.D", "MB2P.D"), ("MB2N.D", "MB2N.D")),
    ),
    pins=(("A", "MI1N.G"), ("X", "MB2P.D")),
    vddl=("MI1P.S",),
    # one site more than the devices need: X's column is the last one, and the Metal2 track right of it (the
    # second track a router reaches X from) would otherwise lie on the cell's edge; every arrangement of the top
    # rows that put X between two supply columns crossed VOB or VZ through the row gap
    extra_sites=1,
)
