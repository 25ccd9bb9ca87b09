# Crossing table: figures of a post script read as not printed

The first crossing page written from the runs of the new switch marked hd3_db and hd5_db as "not printed, miss" at all seven crossings, 14 false misses out of 25. benches/crossing_table.py read each crossing's run.log, which holds ngspice's output. The track_hold bench prints its figures from its post script, benches/track_hold.py, and signoff keeps that output beside it in post.log.

The table now appends post.log to a crossing's log where one exists, and a test reads a figure from a post.log. The page was written again from the same runs (`python3 benches/crossing_table.py benches/crossings.toml build/crossings/...`, the last step of `make crossings`). It then showed 11 misses: max_stress_v at all seven crossings and the comparator's noise at four.
