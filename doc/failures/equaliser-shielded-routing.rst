Shielded equaliser routing doubled its wiring
=============================================

The first symmetric route of the drawn equaliser laid a vss shield track on both sides of every differential pair, drew both tracks of each pair over the same full span of a cell or of the top channel, and ran each input quad's inp and inn tracks side by side 0.4 µm apart across the cell. Every top-level pair came within the coupling bound (``make coupling``), but the wiring that the design solve absorbs rose from 82.0 to 210.0 fF on the input node, 63.9 to 139.8 fF on v1, 151.0 to 276.5 fF on v2 and 232.3 to 395.3 fF on the output (per side, dontdroop/design.py's read_wiring), and the area from 425,170 to 706,460 µm². With spice/design.param unchanged, the boost bench read 3.676 / 3.365 dB at tt against the row's 2.22 to 2.82 dB (``signoff sim signoff/equaliser.toml boost --corner tt``).

Cause: a shield adds its capacitance to vss on both edges of a track, equal spans make the shorter track of a pair as long as the longer, and inp and inn side by side couple 57 fF between the two sides of the pair.

Fix: no shields. Each cell is placed and routed as the mirror image of itself about its axis, its risers sit inside its rows at mirror places near their pins, each pair's tracks run only as far as the farther connection needs, with neighbouring tracks of about the same span beside both levels of a pair or beside neither, and each trim switch node has its own level. The wiring came back to 83.6, 62.5, 148.4 and 231.1 fF and the area to 402,720 µm², every top-level pair stayed within the bound, and the boost read 2.588 / 2.495 dB at tt.

A second layout on the way, with the cells' internal nodes packed closer, moved the trim search at tt, 27 MS/s from code 7 to code 8, where the boost read 1.73 to 1.90 dB at 27 MS/s and 2.08 dB at 13.5 MS/s. The step from code 7 to code 8 switches every degeneration branch at once, and the small cells' phase lead changes with it (doc/failures/equaliser-boost-corners.rst). Spacing those nodes 1 to 2 µm apart kept the code at 7. The boost's dependence on the code remains the open cause of the boost row.
