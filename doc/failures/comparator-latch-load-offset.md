# Comparator: the SR latch's state-dependent load gave a systematic offset

The first cut drove the NOR latch straight from the second-stage latch nodes. With q low, the set input sees the gate of a conducting PMOS whose source sits at vdd, while the reset input sees a PMOS with a floating source, so the two latch nodes carried different loads. At ff_hot the first stage integrates for only 0.3 ns, its gain is low, and the imbalance showed up as a systematic offset of more than 4 mV: a +1 mV input gave outn. It turned with the latch swapped, which pointed at the load (hand runs of the noise transient at ff_hot, scratch decks that are not kept).

The fix is a pair of inverters on each latch node inside the comparator. Both nodes now see one identical inverter in the same state, whatever q holds, and +-0.3 mV resolves correctly at ff_hot.
