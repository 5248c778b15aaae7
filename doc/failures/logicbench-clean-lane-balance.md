# Logic bench: lock lost on a lane with no data-dependent jitter

The first stated lane had a flat-top pulse with no ISI at all, 2 ps of jitter and 1.41 mV of noise. Case 1 locked and then lost lock in every second or third window. The lock detector's registers showed 1,166 late against 899 early votes on 2,065 symmetric transitions, so |E - L| was 267 against a limit of S/8 = 258.

The cause is the sharp phase detector of such a lane. With the best phase 0.2 step above code 11, code 11 votes early on nearly every symmetric transition and code 12 late on nearly every one. The loop settles where the signs of its 32-UI sums balance, which is not where the counts balance, so the window sees the difference. Moving the best phase through one step in tenths showed windows at 0.15 of S or more at 0.1, 0.2, 0.8 and 0.9 of a step, and no lock at all at 0.1 and 0.9.

We gave the bench lane a post-cursor bump of 8% of L at 1.5 UI, which spreads the symmetric crossings by about ±2 steps as a real channel does. The worst window is then 0.06 of S at every tenth of a step. The logic was not changed. A lane whose crossings carry less data-dependent jitter than about one step can still lose lock in the same way, and this is worth keeping in mind when the tracking gains or the balance limit are revisited.

The logic has since been changed: the lock detector balances the loop's decisions instead of its votes (`doc/failures/logic-lock-balance-decisions.md`).
