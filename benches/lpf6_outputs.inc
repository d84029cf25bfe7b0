* the output nets of the OTA in the control variable stage, 1 to 6, as the control variables positive and negative
set positive = xdut.op$stage
set negative = xdut.on$stage
if $stage = 6
  set positive = outp
  set negative = outn
end
