# DAC weights bench: a test current that stayed at zero

The first run of benches/dac_weights.sp (`signoff sim` at tt) stopped with "argument out of range for divide" on `imag(1/v(top_p))`, and every bit's share of the top plate read 0.

The deck switched its AC sources on with `alter @itest_p[acmag] = 1` and `alter @vbot_p9[acmag] = 1`. ngspice accepted both lines without a word and left the AC magnitudes at zero, so the AC runs solved a circuit with no source. The same form written as `alter itest_p acmag = 1` takes effect, for the current source and the voltage sources alike (checked on a two-capacitor deck, where it gives the expected 0.5 division and 2 pF).

The deck now uses that form. A wrong test current cannot pass silently: a top plate at zero volts stops the run at the division, and the model bench refuses a bit whose capacitance is not positive.
