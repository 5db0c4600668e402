latch: sa_latch alone, comparator-like D and DB edges, Q read at the falling CLK edge

vsupply vdd 0 {vdd}

* 20 MHz clock as in the regulator harness, rising at 25 ns + k * 50 ns
bclk clks 0 v = {vdd} * 0.5 * (1 + tanh(18 * sin(2 * pi * 20meg * (time - 25n))))
rclk clks clk 50
xwclk clk 0 cparasitic c=15f

* latch enable from the controller, held high
venable ens 0 {vdd}
ren ens en 50
xwen en 0 cparasitic c=4f

* Decisions on S1, the comparator's first restoring stage, as smooth 1 ns edges
* (a PWL corner next to a clock edge stopped runs with "Timestep too small").
* Centres of the S1 edges, D follows about 0.1 ns later:
*   early, 30 to 1.7 ns before a rising CLK edge: 45 115 170 222 273 323.3
*   late, inside the setup and hold window: 374.5 424.8 475.2 525.6
*   while CLK is high, after the latch has decided: 590 677.5
*   in the low phase: 773
bdecision s1s 0 v = {vdd} * 0.5 * (1
+ + tanh((time - 45n) / 0.45n) - tanh((time - 115n) / 0.45n) + tanh((time - 170n) / 0.45n)
+ - tanh((time - 222n) / 0.45n) + tanh((time - 273n) / 0.45n) - tanh((time - 323.3n) / 0.45n)
+ + tanh((time - 374.5n) / 0.45n) - tanh((time - 424.8n) / 0.45n) + tanh((time - 475.2n) / 0.45n)
+ - tanh((time - 525.6n) / 0.45n) + tanh((time - 590n) / 0.45n) - tanh((time - 677.5n) / 0.45n)
+ + tanh((time - 773n) / 0.45n))
rdecision s1s s1 50

* the comparator's output stages and routing, sizes as in lttc
xs2p s2 s1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xs2n s2 s1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xdp d s2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xdn d s2 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xdbp db s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xdbn db s1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xwd d 0 cparasitic c=4f
xwdb db 0 cparasitic c=4f

xdut clk en d db q vdd 0 sa_latch

* Q routing to the controller and one flip-flop D input
xwq q 0 cparasitic c=6f
cflop q 0 3f

.control
set num_threads=1
tran 10p 805n 0 20p

* Setup and hold window around each rising CLK edge.
* The latch decides 0.2 to 0.3 ns after the CLK crossing at the fast corners and
* up to 0.9 ns after it at slow_cold, because CLKG comes through the clock gate
* and the pair then integrates. A D that is at its rail from 1 ns before to 1 ns
* after the crossing is therefore seen whole. Decisions whose D moves inside the
* window are the comparator's late ones: either answer is fair there, but Q must
* still be clean.
let t_setup = 1n
let t_hold = 1n
let vsup = v(vdd)[0]
let half = vsup / 2
let high = 0.9 * vsup
let low = 0.1 * vsup

* the first clock is a warm-up: the set-reset latch starts from an unknown state
let samples = 16
let missing = -1e6
let k = 1
let counted = 0
let decision_errors = 0
let unresolved = 0
let q_edges = 0
let t_clk_q_ns = 0
dowhile k lt samples
  let edge = k + 1
  let t_rise = missing
  let t_fall = missing
  meas tran t_rise when v(clk)=$&half rise=$&edge
  meas tran t_fall when v(clk)=$&half fall=1 from=$&t_rise
  if (t_rise eq missing) | (t_fall eq missing)
    echo "latch: clock edge $&edge not found"
    quit 1
  end

  * D and DB over the window, Q before the edge and at the falling edge
  let w_start = t_rise - t_setup
  let w_end = t_rise + t_hold
  let d_min = missing
  let d_max = missing
  let db_min = missing
  let db_max = missing
  let q_start = missing
  let q_sample = missing
  meas tran d_min min v(d) from=$&w_start to=$&w_end
  meas tran d_max max v(d) from=$&w_start to=$&w_end
  meas tran db_min min v(db) from=$&w_start to=$&w_end
  meas tran db_max max v(db) from=$&w_start to=$&w_end
  meas tran q_start find v(q) at=$&t_rise
  meas tran q_sample find v(q) at=$&t_fall
  if (d_min eq missing) | (d_max eq missing) | (db_min eq missing) | (db_max eq missing)
    echo "latch: D or DB at clock edge $&edge was not measured"
    quit 1
  end
  if (q_start eq missing) | (q_sample eq missing)
    echo "latch: Q at clock edge $&edge was not measured"
    quit 1
  end

  let d_high = (d_min gt high) & (db_max lt low)
  let d_low = (d_max lt low) & (db_min gt high)
  let q_high = q_sample gt high
  let q_low = q_sample lt low
  if (q_high eq 0) & (q_low eq 0)
    let unresolved = unresolved + 1
  end

  if d_high | d_low
    let counted = counted + 1
    if (d_high & (q_high eq 0)) | (d_low & (q_low eq 0))
      let decision_errors = decision_errors + 1
      echo "latch: wrong Q at clock edge $&edge, D $&d_min to $&d_max, Q $&q_sample"
    end

    * clock to Q, from the CLK crossing to Q within 10% of its new rail
    let t_q = missing
    if d_high & q_high & (q_start lt high)
      meas tran t_q when v(q)=$&high rise=1 from=$&t_rise to=$&t_fall
    end
    if d_low & q_low & (q_start gt low)
      meas tran t_q when v(q)=$&low fall=1 from=$&t_rise to=$&t_fall
    end
    if (d_high & q_high & (q_start lt high)) | (d_low & q_low & (q_start gt low))
      if t_q eq missing
        echo "latch: Q edge after clock edge $&edge not measured"
        quit 1
      end
      let q_edges = q_edges + 1
      let delay_ns = (t_q - t_rise) * 1e9
      if delay_ns gt t_clk_q_ns
        let t_clk_q_ns = delay_ns
      end
    end
  end
  let k = k + 1
end

* the pattern must exercise what it claims
if counted lt 10
  echo "latch: only $&counted decisions met the window"
  quit 1
end

echo "decision_errors = $&decision_errors"
echo "decisions_counted = $&counted"
echo "unresolved = $&unresolved"

* with no Q edge the clock-to-Q figure stays missing
if q_edges gt 0
  echo "t_clk_q_ns = $&t_clk_q_ns"
else
  echo "latch: Q did not move after any counted decision"
end
.endc
.end
