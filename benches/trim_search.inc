* Trim search shared by the filter benches
* Expects vsupply, vsig (ac 1) and the trim drive resistors rt0h..rt2l in the deck.

* The default -1 searches. Setting trim_force to a code from 0 to 7 (signoff --at trim_force=7 or a
* corner's params) applies that code and skips the search. The control block reads it through vforce.
.param trim_force = -1
vforce force 0 dc {trim_force}

.control
set num_threads=1
set corner_temp = $temp
let corner_vdd = @vsupply[dc]
let forced_value = @vforce[dc]

* take a forced code in place of the search
set best_code = 0
set best_err = 1e12
set search_codes = ( 0 1 2 3 4 5 6 7 )
if forced_value gt -0.5
  let forced_code = floor(forced_value + 0.5)
  if forced_code gt 7 | forced_code lt 0 | abs(forced_value - forced_code) gt 1e-6
    echo "Error: trim_force = $&forced_value is not a code from 0 to 7"
    quit 1
  end
  set best_code = "$&forced_code"
  set search_codes = ( )
  echo "forcing trim code $best_code, search skipped"
end

* search every code at 27 C and 1.80 V
option temp=27
alter vsupply dc = 1.8
foreach code $search_codes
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
