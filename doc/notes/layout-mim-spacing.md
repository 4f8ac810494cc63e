# layout: the MIM top-plate via too near the bottom plate

**Seen.** First DRC of the drawn cgen: KLayout `capm.2b_a` (metal3 bottom plate to
other metal3 >= 1.2 um) and Magic `capm.11` (MIM to unrelated metal3 >= 1.34 um),
three and nine places, one at each capacitor.

**Cause.** Each capacitor's top plate (metal4) comes down to a via3 and a metal3
lane; its metal3 pad sat 1.2 um below the bottom plate's edge, which measures
from the plate's metal3 and from the cap layer, not from the pad's centre.

**Fix.** The via3 sits 2.5 um below the bottom plate (`mim_at`), and the
dummy-well row under the capacitors starts 3 um above the channel so that the pad
stays clear of the channel's lanes.
