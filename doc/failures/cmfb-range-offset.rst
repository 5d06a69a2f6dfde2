Common-mode feedback off by 1 V at 27 MS/s
==========================================

The cmfb block bench showed a common-mode offset of -26 mV at range 0 and 1085 mV at range 1.

Cause: the bias block doubled the current of the ``bias`` line at range 1, while the cmfb's replica load, a copy of one unit of the cell's top source, has no range switch. The doubled sense current pulled ``cmc`` far below the level that balances the cells.

Fix: the ``bias`` line carries one unit current in both ranges. The cells' common-mode transconductance still doubles with the range, because both halves follow ``cmc``, so the loop bandwidth scales with the filter.
