athring band search on transistors through its first trial

* The search is ratiometric, so a 100 MHz reference with TARGET 12 asks for
* the same 1.2 GHz as 25 MHz with TARGET 48, and returns its first count
* within 1.6 us.
.param ref_period=10n target=12 stop_time=1.6u
.include $ROOT/benches/search_common.spice

.end
