Settle loop, attempt 1: lvt switches across the elements
=========================================================

The settle switches are pfet_01v8_lvt devices whose diffusions lie in the
pseudo-resistors' own wells. With SETTLE high their on-resistance and the
inverting input node's 14.5 pF sit inside the op-amp's loop, with a zero
about 72 times higher.

``signoff sim signoff/afe.toml settle_loop --schematic`` on 2026-12-25 gave
9.1 deg at tt, 18.6 deg at ss_cold and 10.3 deg at ff_hot with one minimum
switch across each element, and 9.1, 17.0 and 10.4 deg with the two 1 um
switches across each element that are built. ``signoff run
signoff/afe.toml`` gave 9.7, 17.0 and 10.6 deg on the extracted blocks.
Limit 45 deg. The switches are kept: the loop rings and settles within the
pulse, and ``settle_recovery`` holds.
