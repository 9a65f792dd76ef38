* Trim search shared by the filter benches
* Expects vsupply, vsig (ac 1) and the trim drive resistors rt0h..rt2l in the deck.
.control
set num_threads=1
set corner_temp = $temp
let corner_vdd = @vsupply[dc]

* search every code at 27 C and 1.80 V
option temp=27
alter vsupply dc = 1.8
set best_code = 0
set best_err = 1e12
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4)
  alter rt0h = 1 + 1e9 * (1 - bit0)
  alter rt0l = 1 + 1e9 * bit0
  alter rt1h = 1 + 1e9 * (1 - bit1)
  alter rt1l = 1 + 1e9 * bit1
  alter rt2h = 1 + 1e9 * (1 - bit2)
  alter rt2l = 1 + 1e9 * bit2
  ac dec 400 2e6 12e6
  meas ac search_fpk max_at vdb(out)
  let search_err = abs(search_fpk - 5e6)
  if search_err < $best_err
    set best_code = $code
    set best_err = "$&search_err"
  end
  destroy
end

* apply the chosen code at the corner
let bit0 = $best_code - 2 * floor($best_code / 2)
let bit1 = floor($best_code / 2) - 2 * floor($best_code / 4)
let bit2 = floor($best_code / 4)
alter rt0h = 1 + 1e9 * (1 - bit0)
alter rt0l = 1 + 1e9 * bit0
alter rt1h = 1 + 1e9 * (1 - bit1)
alter rt1l = 1 + 1e9 * bit1
alter rt2h = 1 + 1e9 * (1 - bit2)
alter rt2l = 1 + 1e9 * bit2
alter vsupply dc = $&corner_vdd
option temp = $corner_temp
echo "trim_code = $best_code"
.endc
