# supply_pushing, attempt 2: cascoded ring sources

Row: `supply_pushing` (see attempt 1).

What was tried: on top of attempt 1, each of the ring's PMOS sources and band legs with a PMOS
cascode, so that the sources' current no longer follows their Vsd, and so VDD.

What it gave (tune bench at tt and ss, schematic, a trial run on 2026-12-20 in a private copy,
then reverted): the pushing fell to 82 % of Kvco at tt (from 117 %), still over the 50 %
limit, and at ss (1.71 V, 125 °C) the top bands folded: with the cascode's headroom taken from
the stage's swing, frequency fell as VCTRL rose above the middle of the window, so tuning was
no longer monotonic and the tune rows would have been lost. Rejected.

What would be next: a ground-referred regulation of the band reference's drain (M0B, which has
no window constraint) and a regulated supply for the ring and its V-to-I from the bandgap,
with the headroom at 1.71 V that attempt 2 lacked.
