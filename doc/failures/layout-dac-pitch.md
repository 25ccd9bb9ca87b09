# Layout: the DAC's 2.5 um pitch could not be drawn

The plan put every DAC unit on one pitch of about 2.5 um, from the 1.48 um that two capm plates on different metal3 plates need. The lone units of the middle rows (bit 0, the termination unit and the single units of bits 1 and 2) each need a via2 beside their capm to reach their metal2 lead, and that via's metal3 reaches 0.445 um from the capm. Magic's capm.11 keeps any other metal3 1.34 um from a capm, so the gap between two capms must be at least 1.785 um, and the 1.5 um gap of a 2.5 um pitch failed Magic's full rules at every split of the middle rows.

The pitch is 2.8 um in both directions, with every unit still on it, split rows included. One side grows from about 85 um to 105 um by 99.5 um (10448 um2, `signoff run signoff/cdac.toml --only drc,lvs`), which is zero DRC errors in both decks.
