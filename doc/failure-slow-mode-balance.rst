Slow mode's balance read before it settled
==========================================

The rows on the triangle's mean refer to where the slow mode settles, since the part runs in the slow mode from DONE on. Three benches read that mean on a state that was still moving.

- The fixed-code benches raised DONE at 20 us, while the fast loop was still settling from its preset. At code 14 and without DONE, the fast mode's mean reads -18.6 mV at tt and -40.1 mV at ss_cold at 20 us, and comes within 2 mV of its balance only near 40 us after the start (single runs of a copy of the fullscale deck at code 14 with DONE held low, extracted core, outside CI). The fullscale bench's mean after DONE, -13.7 to -27.3 mV over the corners, was this settling and not a balance.
- The startup bench took mean_settling's final value from the mean over 82 to 92 us, some 25 us after DONE, within a settling of about a millisecond, and so compared the mean with itself.
- The mismatch bench estimated the slow mode's balance from VD's slope 12 to 25 us after DONE, over a transconductance of 92 nS. The slow path answers a change of its input in 40 to 50 us, because its diodes and mirrors are large devices at 1 uA and 10 nA, and it settles as late after DONE. Its current at that time was not yet the settled one.

The fix moves DONE to 40 us in every fixed-code bench, and measures the balance with VD held by a bench source through 1 kOhm and a meter (benches/balance.inc). The meter reads what the compensation drives into VD at a mean that the hold fixes. The fullscale bench holds VD at its own value from 62 us and reads the current over 88 to 92 us, then holds it 15 mV higher and reads it over 122 to 127 us. The balance is where the line through the two readings reaches zero current. In two runs of 110 us at tt and ss_cold, with VD held from power-up and stepped 15 mV at 60 us, the current reached 95% of its final step 30 us after the step and 99% after 40 us, so the second reading, 30 to 35 us after the step, falls short by 2 to 5% of the step. That makes the transconductance as much low, and moves the balance by as much of its distance from the first level, about 0.5 mV. Preset at the balance that the fullscale bench predicts, the mean stayed within 0.2 mV of it over 200 us at tt and ss_cold (see the crossings note).

The startup and mismatch benches hold one level, read it about 50 us after DONE (113 to 117 us in startup, 56 to 60 us in mismatch, where VD is held from the start), and divide the current by the slow path's transconductance of 88 nS. The fullscale bench measures that transconductance at every corner, 69 nS (ss_hot) to 101 nS (ff_cold) in the CI run of commit e2f481c, so the estimate is within about 22% of the distance from the held mean to the balance, near 3 mV at a distance of 12 mV. The mismatch bench has since been shortened and its hold shifted onto each sample's own mean, which keeps that distance near a millivolt (see the note on the mismatch sample's start).

At the change to the slow mode the mean still steps by about -3 to -10 mV (see the note on the step at the change to the slow mode), and the slow mode's balance lies 3.8 to 10.5 mV above the fast mode's, so the mean after DONE lies 10 to 14 mV from its final value over the corners, inside the 20 mV of mean_settling. Both are figures of the fullscale bench, printed at every corner (CI run of commit e2f481c).
