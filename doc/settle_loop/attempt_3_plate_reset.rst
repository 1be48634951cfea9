Settle loop, attempt 3: Cf reset from both plates
=================================================

The plan's fallback resets both plates of Cf to VCM with OUT opened from fb,
which leaves no loop while SETTLE is high. After release the loop then
moves OUT until the inverting input reaches the op-amp's offset, which
through Cf multiplies that offset by the noise gain, about 72, where the
built switches release OUT at VCM plus the offset. ``signoff sim
signoff/afe.toml settle --schematic`` on 2026-12-25 printed the offset left
after a pulse as -0.53 mV to +1.15 mV over 20 samples at the three corners,
so the fallback would leave up to about 82 mV at OUT against the 10 mV of
``settle_recovery``. The design review added that the feedback factor alone
leaves at most 13.4 deg for any switch (R14-2). Not built.
