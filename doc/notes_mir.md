# Mirror bank and vcm notes

## Tail replica cannot be a triode stage alone

With XMVR made a D unit at 20 uA, a tail replica of NT units in triode always sits below the vdsat of a VDTA tail, because a device carrying less than its saturated current has its drain below its own vdsat. Running the replica units near saturation (8/9 of their current) leaves 16 mV at tt, and one step closer (17/16) moves vr by 20 mV, which is too sensitive to mismatch. The replica now takes its margin from the body effect of XMVR (body on vss, about 57 mV at every corner) and a 1.2 kohm drop in xrq.

## vcm copies have no room for a cascode at ss_hot

At ss, 1.62 V, 105 C a PR copy has a vdsat of 0.33 V and vcm is near 1.16 V, so vdd - vcm leaves no room for XMVK. XMVK was removed and the four PR copies drive vcm directly with 128 mV of margin. The vdd-to-vcm gain did not change at tt (-42.4 dB at 0.28 MHz), so the dominant path is the ripple on pref and not the copies' output conductance.

## XMBN against the copies

Making XMBN short and narrow (W 0.5, L 0.5) lowers its vdsat by 36 to 50 mV, but its lower current raises vcp by a different amount at each temperature. With XMBP at L = 7 um ss_hot read 73 mV on XMBN and 47 mV on the copies while ss_cold read -30 mV on the copies. The original sizes were kept.

## Tail replica margin followed R and the bias current

With xrq at 1.2 kohm the tail margin ran from 53 mV (ff_hot) to 77 mV (ss_hot), because the drop in xrq follows R and the bias current, which is 1.7 times larger at ss_hot. xrq was removed and XMVR was made 3/4 as wide as a D unit, so its extra VGS follows the pair's overdrive, and XQ3 was cut to W = 1 um so that the replica runs at 17/16 of a tail unit. The tails now hold 66.6 mV (ss_cold) to 89.6 mV (ss_hot) at DC. A full k-diode (XMVR at a third of a D unit, source on vss) tracked well at tt, ss_cold and ff_hot but lifted vcm at ss_hot by 43 mV, and a triode replica gated from a stronger diode did not track at all.

## XMBN was in triode at both slow corners

XMBN ran at NT density from vnt, so its vdsat equalled a tail's (0.21 V at ss_hot) while vcp sat near 0.16 V. XMBN now takes its gate from XMWD, a diode at a quarter of NT density fed by its own PR copy, and carries 1.25 uA, which lowers its vdsat to 0.12 V at ss_hot. XMBP was lengthened to 7 um for the lower current, and the copy cascodes were widened to 80 um to give back the copy margin at ss_cold. The shared window is narrow, because copy margin and XMBN margin add up to about 0.2 V at both slow corners, so a longer XMBP (8 um) moves ss_hot below 50 mV on XMBN and a shorter one (6.5 um) does the same to the copies at ss_cold.
