* Range selection
* RANGE follows the supply (fast above 1.0 V) unless the deck's range_fast
* is set to 0 or 1.
.param fast={range_fast < 0 ? (vdd > 1.0 ? 1 : 0) : range_fast}
