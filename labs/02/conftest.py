"""Lab 02 grader set-up (the element's schematic): the shared schematic-lab fixtures."""
from cpelab.schematic_lab import install
from cpelab.spice import ROOT

install(globals(), lab="02", cell="cpe_element", reference=ROOT / "blocks/element", step_s=240, wall_s=600)
