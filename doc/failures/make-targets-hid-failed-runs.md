# Outside-CI targets that hid failed runs

`make crossings` looped over its runs in one shell line without checking them, so it ended with status 0 although `signoff sim` had refused four of them (the access and wordline decks at the two wire crossings, see `doc/crossings.md`). `make history` ran the offset bench in its history mode under the offset bench's own name. In that mode the bench prints none of the figures its rows read, so `signoff sim` ended non-zero on every run, and the target had to ignore the status of both runs, real failures included.

## Fix

- The crossings loop records the status of every run and the target fails if any run failed, after making all of them.
- The history mode is a bench of its own, `history`, in the macro configuration (no row reads it, so `signoff run` leaves it out with a note). `signoff sim signoff/bhatrimsense.toml history --corner tt --samples 2` then ended with status 0 and printed offset_after_one_mv, offset_after_zero_mv and history_shift_mv (schematic), and a run that fails now fails the target.
