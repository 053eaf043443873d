* These control lines are included inside a loop, and set C[4:0] to the code in $c with $hi for a one
let code = $c
foreach bit 4 3 2 1 0
  let level = (floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1))) * $hi
  alter vc$bit dc = $&level
end
