* ============================================================================
* rail_levels.inc  Running levels of the ring's starved rails
* ============================================================================

* A fit over codes, supplies and corners of the extracted core, both
* temperatures at ss among them, within 30 mV.
.param rail_top = {1.489 + 0.611*(vdd - 1.8) + (0.009 - 0.043*(vdd - 1.8))*code/1023}
.param rail_bot = {0.387 + 0.955*(vdd - 1.8) - (0.057 + 0.068*(vdd - 1.8))*code/1023}
