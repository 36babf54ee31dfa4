* the extracted cascode ahead of the drawn one, by inclusion
.include extracted.spice
.include schematic.spice
