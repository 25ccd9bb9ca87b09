# Crossing runs: no figures in spec/values.csv

The first crossing runs (`signoff sim benches/crossings.toml sampler --corner ff_hot_low,ss_hot,ff_cold,ss_cold_clow,ff_hot_chigh,sf_cold,fs_cold --samples 0 -j 3 --out build/crossings/sampler`, and the same for comparator_noise, decision and offset) printed every figure on the console, but each folder's spec/values.csv held only its header line and spec/table.md an empty table. signoff writes those two files from rows alone. sampler and comparator_noise have no row, and `--samples 0` leaves out the sample rows of decision and offset, so nothing was judged and nothing was written.

The fix reads the figures from each crossing's own ngspice log (spec/BENCH/CORNER/run.log), where every figure appears as "name = number". make crossings saves signoff's console output, with the command on its first line, beside each folder, and benches/crossing_table.py takes the command and the netlists' source from there. A missing log or a value that is not a number stops the table, and a figure that a run did not print is a miss.
