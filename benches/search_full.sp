athring band search on transistors from reset to CAL_DONE

* the whole search at 25 MHz for 1.2 GHz, which ends within 12.4 us at every corner
.param ref_period=40n target=48 stop_time=13u
.include $ROOT/benches/search_common.spice

.end
