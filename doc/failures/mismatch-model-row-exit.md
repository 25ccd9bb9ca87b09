# Mismatch runs: signoff sim exits 1 with every sample met

The first run of `signoff sim benches/mismatch.toml adc --corner tt -j 3 --out build/mismatch` met its conversion_mismatch row in all three samples (0.4686, 0.6052 and 0.6063 LSB, at most 2) and still exited 1. The configuration includes signoff/kotrel.toml, whose model_agreement row also reads the adc bench (adc.model_error_lsb). The bench prints no model figure until the model exists, so signoff reported that row as not measured, which fails.

A row of an included file cannot be left out, so the exit status stays as it is. make mismatch prints spec/table.md before it returns signoff's status, and doc/mismatch.rst says why the run fails. The exit will clear once the model prints model_error_lsb.
