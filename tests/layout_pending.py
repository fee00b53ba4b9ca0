"""Issue 8 phase A puts the bulk current limiter into the schematic; the layout draws it in a later
phase.  Until then the layout cannot match the schematic (LVS: one device and the PW net missing)
and the extracted netlist lacks the limiter, so the tests that need a matching layout are expected
to fail.  The condition reads the layout generator itself: as soon as it draws the limiter
(a `dev_Rlim` cell), the mark turns off and the tests must pass again (strict: an unexpected pass
while the condition holds is an error, so the mark cannot outlive its reason)."""
import pytest


def _layout_lacks_limiter() -> bool:
    from blocks.element import placement as layout
    from blocks.element.sizing import element_sizing
    return element_sizing().lim is not None and "dev_Rlim" not in layout.device_list()


LAYOUT_LACKS_LIMITER = _layout_lacks_limiter()
pending_limiter_layout = pytest.mark.xfail(
    LAYOUT_LACKS_LIMITER, strict=True,
    reason="issue 8 phase A: the schematic has the bulk limiter Rlim, the layout draws it in a later phase")
