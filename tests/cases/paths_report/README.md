The records were written by `ovmargin timed-path --kit ihp-sg13g2 --corner tt_025C_0v40 --design designs/c17.v` and `ovmargin path-glitch --cases designs/paths.toml` on 2026-12-22. The glitch record is trimmed to two of its three cases.
