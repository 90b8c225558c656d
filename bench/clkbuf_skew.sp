* ag_clkbuf_4 rise and fall delay match
* ------------------------------------------------------------------
* clkbuf_skew.sp : rise against fall delay over loads and slews
* ------------------------------------------------------------------

.param cload=20f slew=50p
.param ramp={slew/0.6}

vdd   VDD 0 {vdd}
vss   VSS 0 0
vin   A   0 pwl(0 0 200p 0 {200p+ramp} {vdd} 1400p {vdd} {1400p+ramp} 0)
xdut  A X VDD VSS ag_clkbuf_4
cload X 0 {cload}

.control
set num_threads=1
let worst = 0
let rise_mid = 0
let fall_mid = 0

* grid of loads and input slews (20 to 80 %)
foreach load 5f 20f 60f
  foreach edge 20p 50p 200p
    alterparam cload = $load
    alterparam slew = $edge
    reset
    tran 1p 3n
    let half = v(vdd)[0] / 2
    meas tran rise_delay trig v(a) val=$&half rise=1 targ v(x) val=$&half rise=1
    meas tran fall_delay trig v(a) val=$&half fall=1 targ v(x) val=$&half fall=1
    let skew = 200 * abs(rise_delay - fall_delay) / (rise_delay + fall_delay)
    echo "point load=$load slew=$edge rise_ps=$&rise_delay fall_ps=$&fall_delay skew_pct=$&skew"
    if skew > worst
      let worst = skew
    end
    if $load eq 20f
      if $edge eq 50p
        let rise_mid = rise_delay * 1e12
        let fall_mid = fall_delay * 1e12
      end
    end
  end
end

echo "skew_max_pct = $&worst"
echo "rise_ps = $&rise_mid"
echo "fall_ps = $&fall_mid"
.endc

.end
