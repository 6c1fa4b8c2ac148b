"""damlock's behavioural loop model: one step a reference cycle.

figures     the input figures file (one a corner) and its checks
dco         DCO frequency from the band table and gains; its phase in time
dlf         loop filter and lock detector, bit-true with the RTL
bandsearch  the band search of the plan (DR-1), cycle by cycle
loop        logic, analog side and reference, cycle by cycle
scenarios   cold start and relock over N and target positions
linear      a linearised loop on the same phase engine (for its tests)
"""
