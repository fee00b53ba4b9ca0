"""Lab 04 grader set-up (the chopper amplifier's schematic): the shared schematic-lab fixtures."""
from cpelab.schematic_lab import install
from cpelab.spice import ROOT

install(globals(), lab="04", cell="chopper_ia", reference=ROOT / "blocks/amplifier", step_s=300, wall_s=900)
