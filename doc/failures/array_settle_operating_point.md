# Array operating point lost once each site had its settle gates

With the settle gates, Cz, the selector and their drivers in all eight sites, the array deck found no
operating point at tt. Dynamic gmin stepping stopped at its iteration limit, and the deck rejects a
transient fallback, so no figure came out.

## Cause

d_cosim does not run Icarus at the operating point, so every sequencer output reads 0 there. For the
old outputs that is the reset state, but the RTL holds settle high while rst_n is low, and the
operating point saw it low. With every gate open, each site's inp and inn hung on the pseudo-resistor
units again, now with four more diffusions each (the settle gates) and a floating settle_tap and zdrive
behind them. Gmin stepping then had sixteen tera-ohm nodes plus sixteen new nodes that only leakage
ties down.

## Fix

In benches/sequencer_cosim.sp, settle is the RTL's settle OR NOT rst_n, made with XSPICE d_inverter and
d_or. That is what the RTL does under reset, so the operating point is the array's own reset state,
with every site's inputs tied by its closed settle gates. benches/array_solver.sp adds a nodeset for
settle_tap and zdrive of every site at mid-rail. The array deck converged with dynamic gmin at tt, ss and
ff, and the post script's operating-point bounds held at every site.

The array_noise deck needs the gates open (settle low), which is not the reset state. krespike/arraynoise.py
now finds the point with settle held first and starts the released run from it by nodesets, leaving
out the nodes that settle's own drive moves. With settle released from the start, gmin and source
stepping both failed at ss.
