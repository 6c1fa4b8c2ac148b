"""damlock's behavioural loop model: one step a reference cycle.

figures     the input figures file (one a corner) and its checks
dco         DCO frequency from the band table and gains; its phase in time
dlf         loop filter and lock detector, bit-true with the RTL
bandsearch  the band search, bit-true with the RTL
lor         the loss-of-reference timers, bit-true with the RTL
loop        logic, analog side and reference, cycle by cycle
scenarios   cold start and relock over N and target positions
linear      a linearised loop on the same phase engine (for its tests)
"""
