.include "tt/legacy.spice"
