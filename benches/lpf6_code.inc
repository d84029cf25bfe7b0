* the trim inputs' DC sources at the levels of the vector code, from the control variable supply
let rest = code
foreach bit 0 1 2 3 4
  let level = (rest - 2 * floor(rest / 2)) * $supply
  alter vtrim$bit dc = $&level
  let rest = floor(rest / 2)
end
