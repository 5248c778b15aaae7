# Retiming latches stuck at mid-rail

The first cut of the retimed slice held every control on a bare transmission-gate latch, opened by a pulse that is made from the two selected phases. In the block bench the operating point left the held nodes near 0.9 V. Both pass gates of each phase select then conducted, the select nodes only swung between the shorted phases, the pulse never formed and the latches were never written, so the slice lost every edge. The same can happen at power-up on silicon, because a held node without feedback has no preferred level.

Fix: the two select latches have a weak long-channel keeper (0.42/1 µm) that the latch gate overrides. A held select then always settles to a rail, both inputs carry a real phase and the first pulse writes every latch. The weight latches need no keeper, because a weight at mid-rail still leaves the pulse intact and is rewritten one period later. In power-down every latch is held open, so no held node floats while the clock is stopped.

The long keeper was later replaced by clocked feedback of minimum length, because it could not resolve a half-written select within a period at slow_cold (`pi-select-feedback.md`).
