# Model bench: the mismatch operating point stalled

The model bench draws the error amplifier's offset and the divider's ratio from 100 copies of each schematic in one
operating point. The first deck held each amplifier's output with the same servo as the block deck (a B source
through 1 GH onto INP). Direct Newton iteration failed, gmin stepping took over the whole 100-copy matrix and
reported a singular matrix on the way, and one run took 101 s at tt after nodesets were added.

Cause: the servo loop around each copy has the amplifier's whole gain in it, and 100 such loops in one matrix
leave Newton's first step far from any of them. A follower wired to INP instead of INN was tried on the way and
latched every copy to a rail, which the near-zero spread of the result (1 uV) showed.

Fix: each copy follows on its inverting input through a 0.15 V source, so the output sits near 0.6 V and
INP - INN is the offset. The operating point still goes through gmin stepping, and takes 18 s at tt. A singular matrix
reported during gmin stepping is no longer read as a failure by the bench; a step that gives up still is.
