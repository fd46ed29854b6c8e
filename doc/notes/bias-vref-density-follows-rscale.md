# Bias: reference densities must be flat with the current following 1/rscale

Iu = Vref/Rb, so Iu moves by 1/rscale from corner to corner and every device biased from Iu moves its current density with it. The first cut ran the VSG reference of the VDD-referenced string at 1.5 µA a fin, which is flat over tt, ss and ff at a fixed current but not when the current also falls by 1/1.2 at ss. vsw came out 8.5% low at ss and 4.4% high at ff (operating points, schematic).

We swept diode-connected devices at l = 80 nm over density at each corner and read VGS at density d (tt), d/1.2 (ss) and d/0.8 (ff):

| Device | Density at tt | tt | ss | ff |
|---|---|---|---|---|
| nmos_lvt l=80n | 3 µA a fin | 0.369 V | -0.7% | -0.4% |
| pmos_lvt l=80n | 3.5 µA a fin | 0.43 V | about -0.5% | about +0.1% |

Nref now runs at 3 µA a fin and the PMOS diode Nspd at about 3.5 µA a fin. The slow-process threshold rise and the hot threshold fall cancel at these points, with the current following 1/rscale. The cancellation holds only at the signoff pairings (ss hot, ff cold). At the crossings it failed, and both references were replaced by the threshold gap of an rvt and an slvt device (see the note on the bias crossings).
