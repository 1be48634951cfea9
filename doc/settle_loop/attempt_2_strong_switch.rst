Settle loop, attempt 2: a switch of a few kOhm
==============================================

An nfet_01v8 switch driven from VDDB, 0.6 um to 5 um wide and 0.15 um long,
puts the on-resistance pole far above the loop's crossover. In a scratch copy
of the schematic, ``signoff sim signoff/afe.toml loop`` with that switch
closed on 2026-12-25 gave 47.1 to 49.4 deg at tt, 50.4 to 53.6 deg at ss_cold
and 42.1 to 43.8 deg at ff_hot. The op-amp as a follower has about 44 deg at
ff_hot, so no switch reaches 45 deg there. An nfet's diffusions on the input
node would also need a p-well isolated on the element, which was not drawn.
Limit 45 deg.
