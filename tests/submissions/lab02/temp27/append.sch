C {code_shown.sym} 0 1200 0 0 {name=s1 only_toplevel=false value=".temp 27"}
