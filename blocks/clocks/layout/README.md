# ls_1v8_3v3 layout

Built by `blocks/clocks/layout.py` (`make clocks-layout`, `make clocks-signoff`): devices from the
kit generators (Magic gencell, each with its own tap ring), placed in one row and wired by
klayout.db (met2 columns to met1 tracks), an outer p-tap guard ring on AVSS, pins with pin shapes
on met1.  GDS and sign-off output go to build/clocks/layout/.
