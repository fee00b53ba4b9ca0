T {tcleval([exec touch @MARKER@])} 0 1400 0 0 0.4 0.4 {}
