* Statistics line of the tile
* Each line of the tile ends in a pull-up to the 1.2 V rail of its receiver.
* 45 kohm on the line's wire and drains brings it back up within a few ns, so
* every event finds its line high, as the tile's counters need for events
* 10 ns apart.

.subckt stat_line line vddl
xpull line vddl 0 rppd w=0.5u l=43u b=1  ; about 45 kohm
cwire line 0 30f
.ends stat_line
