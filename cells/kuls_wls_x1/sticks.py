"""Stick diagram of kuls_wls_x1 (units only: integer Metal2 tracks of 0.48 um in x, integer Metal1 tracks of
0.42 um in y, and symbolic positions that kuls.layout.gen resolves from the frame and the rules; see kuls.sticks).

Floorplan (left to right; device sizes and finger counts come from the CDL). Zones L and V (the input stage MI1,
MI2 on the VDDL well) are kuls_tscwls_x1's; the Wilson core takes the place of TSCWLS's:
- zone G and under the VDD well, NB row: VSS | MW2 | VZ. MW2's gate contact ends the bottom gap's VINB line over
  its VSS column, so VZ's column rises through the gap to MW4's drain on Metal1.
- zone P: the VDD NWell. PB row: VZ | MW4 | VDD | MW3 | VA | MW5 | VN (MW3 the mirror's diode, its gate contact on
  the gap's track shared with MW4's poly line, tied to its drain on Metal1; MW5's gate contact toward the rail,
  tied to VZ on Metal2 at its own height). Under it in the NB row: VN | MW1 | VSS, VN's column right under MW5's
  (one Metal1 line through the gap), MW1's gate (VIN, from MI2's drains along a Metal2 run low in the row) right
  of it, clear of MW3's contact bar.
- PT row: VDD | MB1P | VOB (MB1P's source over MW4's drain, VZ's Metal2 riser to its gate) and VDD | MB2P | X;
  NT row: MB1N, MB2N on their poly lines.
"""
from kuls.sticks import Gate, Stick, chain, route

Y_VINB = 4          # the bottom gap's Metal1 track: pin A (running left) and VINB's run to MI2's and MW2's gates
Y_VIN_LO = 1        # VIN's Metal2 jog from MI2N's drain to MI2P's, low in the NB row
Y_VZ_GAP = 5        # VZ's Metal1 jog through the bottom gap, from MW2's drain to MW4's
X_A_END = "via:-2"  # pin A's Metal1 runs left (zone L is free) far enough for Via1s on two Metal2 tracks

STICK = Stick(
    cell="kuls_wls_x1",
    chains=(
        chain("VL", "VDDL", "MI1P", "MI2P", align=("MI1P.S[0]", "NBR_WELL+")),
        chain("NB", "VSS", "MI1N", "MI2N", align=("MI1N.D", "MI1P.D")),
        chain("NB", "VSS", "MW2", align=("MW2.S", "MI2N.D+")),
        chain("PB", "VZ", "MW4", "MW3", "MW5", align=("MW4.D", "VDDL_WELL+")),
        chain("NB", "VN", "MW1", align=("MW1.D", "MW5.D")),
        chain("PT", "VDD", "MB1P", align=("MB1P.S", "MW4.D")),
        chain("PT", "VDD", "MB2P", align=("MB2P.S", "MB1P.D+")),
        chain("NT", "VSS", "MB1N", align=("MB1N.D", "MB1P.D")),
        chain("NT", "VSS", "MB2N", align=("MB2N.D", "MB2P.D")),
    ),
    gates=(
        Gate("MI1N", side="in", over="L", y=Y_VINB),
        Gate("MI1P", share="MI1N"),
        Gate("MI2N", side="in", over="G", y=Y_VINB),
        Gate("MI2P", share="MI2N"),
        Gate("MW2", side="in", over="L", y=Y_VINB),
        Gate("MW1", side="in", over="G", pad="v"),
        Gate("MW3", side="in", over="G", y=Y_VINB),
        Gate("MW4", share="MW3"),
        Gate("MW5", side="out", over="L"),
        Gate("MB1P", side="in", over="L"),
        Gate("MB1N", share="MB1P"),
        Gate("MB2P", side="out", over="R"),
        Gate("MB2N", share="MB2P"),
    ),
    routes=(
        route("A", "M1", ("MI1N.G", "MI1N.G"), (X_A_END, "MI1N.G")),
        route("VIN", "M2", ("MI2N.D", "MI2N.D"), ("@MI2N.D", Y_VIN_LO), ("@MI2P.D", Y_VIN_LO), ("MI2P.D", "MI2P.D")),
        route("VIN", "M2", ("@MI2P.D", Y_VIN_LO), ("@MW1.G", Y_VIN_LO), ("MW1.G", "MW1.G")),
        route("VINB", "M1", ("MI1N.D*", "MI1N.D*"), ("MI1P.D*", "MI1P.D*")),
        route("VINB", "M1", ("@MI1N.D", Y_VINB), ("MI2N.G", Y_VINB), ("MW2.G", Y_VINB)),
        route("VN", "M1", ("MW1.D", "MW1.D"), ("MW5.D", "MW5.D")),
        route("VA", "M1", ("MW3.D", "MW3.D"), ("MW3.D", "MW3.G"), ("MW3.G", "MW3.G")),
        route("VZ", "M1", ("MW2.D", Y_VZ_GAP), ("MW4.D", Y_VZ_GAP)),
        route("VZ", "M2", ("MW4.D", "MW4.D"), ("@MW4.D", "MB1P.G"), ("MB1P.G", "MB1P.G")),
        route("VZ", "M2", ("MW5.G", "MW5.G"), ("@MW4.D", "MW5.G")),
        route("VOB", "M1", ("MB1P.D", "MB1P.D"), ("MB1N.D", "MB1N.D")),
        route("VOB", "M2", ("MB1P.D", "MB2P.G"), ("MB2P.G", "MB2P.G")),
        route("X", "M1", ("MB2P.D", "MB2P.D"), ("MB2N.D", "MB2N.D")),
    ),
    pins=(("A", "MI1N.G"), ("X", "MB2P.D")),
    vddl=("MI1P.S",),
    # no extra site (kuls_tscwls_x1 needs one): MW1's diffusion runs past X's column, so X is not the last column
    extra_sites=0,
)
