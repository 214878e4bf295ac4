* =============================================================================
* kit.spice            SKY130 models for decks run by hand
* =============================================================================
* The corner is set here once for every deck. signoff drops this line and
* loads the models of the corner that it runs.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
