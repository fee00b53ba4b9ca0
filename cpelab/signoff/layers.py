"""SKY130 GDS layers (layer, datatype) used by the layout scripts, checks and planted faults."""
SKY130 = dict(dnwell=(64, 18), nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20),
              licon=(66, 44), li=(67, 20), li_lbl=(67, 5), li_pin=(67, 16), mcon=(67, 44),
              met1=(68, 20), m1_lbl=(68, 5), m1_pin=(68, 16), via1=(68, 44), met2=(69, 20),
              m2_lbl=(69, 5), m2_pin=(69, 16), nsdm=(93, 44), psdm=(94, 20), hvi=(75, 20), bound=(235, 4))
