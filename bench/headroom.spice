* AMITA headroom: least saturation margin, dark and at the settled top of a 10 uA pulse

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/calpins.spice

XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
XPD  in 0 photodiode

.control
* judged devices, by group
* Diode-connected devices (MFD and the bias diodes) are left out, since they sit
* at Vds = Vgs and are in saturation by construction.
* A leg counts only while it carries current, since a leg whose switch is open sits
* at Vds near 0 with nothing to mirror. A name that no device has is an ngspice error.
* On an extracted block, each name here stands for all of its fingers.
set devices = ( amplifier xamp.xm3.nsg13_lv_nmos xamp.xm3l.nsg13_lv_pmos xamp.xmf.nsg13_lv_nmos xamp.xm2.nsg13_lv_nmos xamp.xm2l.nsg13_lv_pmos xamp.xm1f.nsg13_lv_nmos xamp.xm1n.nsg13_lv_nmos xamp.xm1l.nsg13_lv_pmos bias xbias.xmn1.nsg13_lv_nmos xbias.xmn3.nsg13_lv_nmos xbias.xmn2.nsg13_lv_nmos xbias.xmt.nsg13_lv_nmos legs xbias.xi0a.nsg13_lv_pmos xbias.xi1a.nsg13_lv_pmos xbias.xi1b.nsg13_lv_pmos xbias.xi2a.nsg13_lv_pmos xbias.xi2b.nsg13_lv_pmos xbias.xi2c.nsg13_lv_pmos xbias.xi2d.nsg13_lv_pmos )
set m1n = ( xamp.xm1n.nsg13_lv_nmos )

* $dev[...] would index the list, so the brackets come from variables.
* A continue would leave the outer loop too, so the loops use else.
set ids = "[ids]"
set vds = "[vds]"
set vdss = "[vdss]"

* Vectors made after an op belong to its plot, so every result is made here first.
let margin_mv = 1e3
let margin_amp_mv = 1e3
let margin_bias_mv = 1e3
let least_device = 0
let least_at_top = 0
let m1n_rest_ua = 0
let m1n_top_ua = 0
let instant = 0
let index = 0
let group = 0
let current = 0
let margin = 0

* dark, then the held top of the pulse
* Both are operating points. The top of a pulse keeps creeping for microseconds through
* stage 3 and the gate lines, so a transient's top would depend on the pulse width.
foreach photocurrent 0 10u
  alter @i.xpd.iph[dc] = $photocurrent
  op
  let current = 0
  foreach finger $m1n
    let current = current + @n.xdut.$finger$ids * 1e6
  end
  if instant = 0
    let m1n_rest_ua = current
  else
    let m1n_top_ua = current
  end

  let index = 0
  let group = 0
  foreach dev $devices
    strcmp amplifier $dev amplifier
    strcmp bias $dev bias
    strcmp legs $dev legs
    if $amplifier = 0
      let group = 1
    else
      if $bias = 0
        let group = 2
      else
        if $legs = 0
          let group = 3
        else
          let index = index + 1
          let current = @n.xdut.$dev$ids
          let margin = (@n.xdut.$dev$vds - @n.xdut.$dev$vdss) * 1e3
          if (group = 3) * (abs(current) < 0.1u)
            echo "headroom at $photocurrent A: device $&index $dev off"
          else
            echo "headroom at $photocurrent A: device $&index $dev $&margin mV"
            if margin < margin_mv
              let margin_mv = margin
              let least_device = index
              let least_at_top = instant
            end
            if (group = 1) * (margin < margin_amp_mv)
              let margin_amp_mv = margin
            end
            if (group > 1) * (margin < margin_bias_mv)
              let margin_bias_mv = margin
            end
          end
        end
      end
    end
  end
  let instant = instant + 1
end

print margin_mv margin_amp_mv margin_bias_mv least_device least_at_top m1n_rest_ua m1n_top_ua
.endc
.end
