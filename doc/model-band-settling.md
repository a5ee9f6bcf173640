# Band fits read before the ring settles

## What was seen

The model bench fits the N = 12, 16 and 18 bands in one transient (`osc_bands0`) and reads the
fine step around each preset in another (`osc_local`). In both, the first code of the N = 16 and
N = 18 bands follows a step of about 55 coarse codes from the band before, and is read 14 to 30 ns
after it, while vbp still recovers. Runs outside CI gave these fits: bench model at tt and ss on
commit 7099e8c (one deck for all bands), the same bench with the decks split one a band (not in
this release), and scratch decks of one band each with every code held 150 ns and read over the
second half of its hold:

| corner, N | figure | one deck for all bands | one deck a band | 150 ns holds |
|---|---|---|---|---|
| ss, 16 | coarse step | 2.212 MHz | 2.506 MHz | 2.516 MHz |
| ss, 16 | fine step around the preset | 0.0893 MHz | 0.0795 MHz | 0.0788 MHz |
| ss, 18 | fine step around the preset | 0.0827 MHz | 0.0739 MHz | 0.0735 MHz |
| tt, 16 | fine step around the preset | 0.1098 MHz | 0.1050 MHz | 0.1053 MHz |
| tt, 18 | fine step around the preset | 0.1017 MHz | 0.0972 MHz | 0.0998 MHz |

So the fits of the shared deck are off by up to 13 % at ss. With one deck a band they come within
1 % of the settled fits, except the local step at tt and N = 18 (2.6 % low). The N = 12 band comes
first and is unaffected. The loop bench fits one band a deck and is unaffected.

## Status

One deck a band, the three side by side, moved every model figure towards the settled fits (tt:
rj_ps 6.16 to 5.94 ps, peaking_db 0.18 to 0.47 dB; ss: rj_ps 8.20 to 7.74 ps, peaking_db 0.16 to
0.34 dB; lock_us unchanged), with every row still met, and cut the bench's wall time by about
2.5 min. It added 165 to 240 s of CPU a run, about 11 to 16 CPU minutes in CI, which the CPU
budget does not hold, and it was not run at ff. It is not in this release; a cheaper fix is a
longer first hold after each band change in the shared decks. Listed in signoff/pending
(model-band-settling).
