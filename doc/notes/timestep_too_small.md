# Checkerboard stopped with 'timestep too small'

With `.options reltol=1e-3 trtol=15` in its deck, the checkerboard stopped with 'Timestep too
small ... trouble with node "sleep"' at tt (141.8 ns), ss (3.6 ns), sf (274.1 ns) and fs
(61.6 ns), and the wake bench with the same options at tt (71.8 ns); ff ran through with 512 bits
(`signoff sim`, schematic).

Cause: not found. The node named is SLEEP, which sits still behind its 1 kohm source in these
benches, and the stop moves with the first time step: the same ss deck cut to 30 ns, whose first
step is shorter, ran through 3.6 ns without a stop. So it is the loose Newton tolerance on this
circuit rather than one event, and no device was found to blame.

Fix: the sign-off's reltol 1e-4 is kept in every bench; the checkerboard takes only trtol 15,
and with it ran through at all five corners with 512 bits. doc/notes/cpu_time.md has the timings.
