* Bootstrapped switch stress and junction figures
.control

* terminal spans and forward bias
define span(high_node, low_node) vecmax(abs(high_node - low_node))
define above(high_node, low_node) vecmax(high_node - low_node)

* take the largest terminal voltages of every device
let vgs_max_v = 0
let vgd_max_v = 0
let vds_max_v = 0
let junction_forward_v = -10
foreach side p n
  let vi = v(in{$side})
  let vo = v(out{$side})
  let g = v(x{$side}.gate)
  let b = v(x{$side}.bottom)
  let t = v(x{$side}.top)
  let c = v(x{$side}.ctl)
  let pu = v(x{$side}.pump)
  let pb = v(x{$side}.pump_b)
  let dr = v(x{$side}.drive)
  let dm = v(x{$side}.drive_mid)
  let kb = v(x{$side}.clk_b)
  let kc = v(x{$side}.clk_bb)
  let sl = v(x{$side}.smp_late)
  let db = v(x{$side}.drive_b)
  let hs = v(x{$side}.hold_slow)
  let st = v(x{$side}.slow_tail)
  let tl = v(x{$side}.track_late)
  let hl = v(x{$side}.hold_late)
  let sp = v(smp)
  let sn = v(smp_b)
  let k = v(clk_pump)
  let dd = v(vdda)
  let ss = v(vss)

  * Mswitch, Min, Minit, Mbottom (d g s)
  let vgs_max_v = max(vgs_max_v, span(g, vo))
  let vgd_max_v = max(vgd_max_v, span(g, vi))
  let vds_max_v = max(vds_max_v, span(vi, vo))
  let vgs_max_v = max(vgs_max_v, span(g, b))
  let vgd_max_v = max(vgd_max_v, span(g, vi))
  let vds_max_v = max(vds_max_v, span(vi, b))
  let vgs_max_v = max(vgs_max_v, span(sp, b))
  let vgd_max_v = max(vgd_max_v, span(sp, vi))
  let vgs_max_v = max(vgs_max_v, span(hl, ss))
  let vgd_max_v = max(vgd_max_v, span(hl, b))
  let vds_max_v = max(vds_max_v, span(b, ss))

  * Mtop, Mclamp, Mctl_top, Mctl_bottom (d g s)
  let vgs_max_v = max(vgs_max_v, span(c, t))
  let vgd_max_v = max(vgd_max_v, span(c, g))
  let vds_max_v = max(vds_max_v, span(g, t))
  let vgs_max_v = max(vgs_max_v, span(c, b))
  let vds_max_v = max(vds_max_v, span(g, b))
  let vgs_max_v = max(vgs_max_v, span(g, t))
  let vgd_max_v = max(vgd_max_v, span(g, c))
  let vds_max_v = max(vds_max_v, span(c, t))
  let vgs_max_v = max(vgs_max_v, span(g, b))
  let vds_max_v = max(vds_max_v, span(c, b))

  * Mcharge, Mprecharge, Mprecharge_b (d g s)
  let vgs_max_v = max(vgs_max_v, span(pu, t))
  let vgd_max_v = max(vgd_max_v, span(pu, dd))
  let vds_max_v = max(vds_max_v, span(dd, t))
  let vgs_max_v = max(vgs_max_v, span(pb, pu))
  let vgd_max_v = max(vgd_max_v, span(pb, dd))
  let vds_max_v = max(vds_max_v, span(dd, pu))
  let vgs_max_v = max(vgs_max_v, span(pu, pb))
  let vgd_max_v = max(vgd_max_v, span(pu, dd))
  let vds_max_v = max(vds_max_v, span(dd, pb))

  * Mlate_p, Mlate_n, Mclk_b_p, Mclk_b_n, Mclk_bb_p, Mclk_bb_n, Mdrive_b_p, Mdrive_b_n (d g s)
  let vgs_max_v = max(vgs_max_v, span(sn, dd))
  let vgd_max_v = max(vgd_max_v, span(sn, sl))
  let vds_max_v = max(vds_max_v, span(sl, dd))
  let vds_max_v = max(vds_max_v, span(sl, ss))
  let vgd_max_v = max(vgd_max_v, span(k, kb))
  let vds_max_v = max(vds_max_v, span(kb, dd))
  let vds_max_v = max(vds_max_v, span(kb, ss))
  let vgs_max_v = max(vgs_max_v, span(kb, dd))
  let vgs_max_v = max(vgs_max_v, span(kb, ss))
  let vgd_max_v = max(vgd_max_v, span(kb, kc))
  let vds_max_v = max(vds_max_v, span(kc, dd))
  let vds_max_v = max(vds_max_v, span(kc, ss))
  let vgs_max_v = max(vgs_max_v, span(kc, dd))
  let vgs_max_v = max(vgs_max_v, span(kc, ss))
  let vgd_max_v = max(vgd_max_v, span(kc, db))
  let vds_max_v = max(vds_max_v, span(db, dd))
  let vds_max_v = max(vds_max_v, span(db, ss))

  * Mdrive_p1, Mdrive_p2, Mdrive_n1, Mdrive_n2 (d g s)
  let vgs_max_v = max(vgs_max_v, span(sl, dd))
  let vgd_max_v = max(vgd_max_v, span(sl, dm))
  let vds_max_v = max(vds_max_v, span(dm, dd))
  let vgs_max_v = max(vgs_max_v, span(db, dm))
  let vgd_max_v = max(vgd_max_v, span(db, dr))
  let vds_max_v = max(vds_max_v, span(dr, dm))
  let vds_max_v = max(vds_max_v, span(dr, ss))
  foreach node sl db
    let vgs_max_v = max(vgs_max_v, span({$node}, ss))
    let vgd_max_v = max(vgd_max_v, span({$node}, dr))
  end

  * Mslow_p, Mslow_n, Mstarve (d g s)
  let vgd_max_v = max(vgd_max_v, span(sl, hs))
  let vds_max_v = max(vds_max_v, span(hs, dd))
  let vgs_max_v = max(vgs_max_v, span(sl, st))
  let vds_max_v = max(vds_max_v, span(hs, st))
  let vgs_max_v = max(vgs_max_v, span(dd, ss))
  let vgd_max_v = max(vgd_max_v, span(dd, st))
  let vds_max_v = max(vds_max_v, span(st, ss))

  * Mtrack_late_p, Mtrack_late_n, Mhold_late_p, Mhold_late_n (d g s)
  let vgs_max_v = max(vgs_max_v, span(hs, dd))
  let vgs_max_v = max(vgs_max_v, span(hs, ss))
  let vgd_max_v = max(vgd_max_v, span(hs, tl))
  let vds_max_v = max(vds_max_v, span(tl, dd))
  let vds_max_v = max(vds_max_v, span(tl, ss))
  let vgs_max_v = max(vgs_max_v, span(tl, dd))
  let vgs_max_v = max(vgs_max_v, span(tl, ss))
  let vgd_max_v = max(vgd_max_v, span(tl, hl))
  let vds_max_v = max(vds_max_v, span(hl, dd))
  let vds_max_v = max(vds_max_v, span(hl, ss))

  * n+ diffusions over the substrate
  foreach node vi vo b g c t pu pb dr kb kc db sl dd hs st tl hl
    let junction_forward_v = max(junction_forward_v, above(ss, {$node}))
  end

  * p+ diffusions over their wells: top plate well, then vdda wells
  let junction_forward_v = max(junction_forward_v, above(g, t))
  let junction_forward_v = max(junction_forward_v, above(c, t))
  foreach node dm dr kb kc db sl hs tl hl
    let junction_forward_v = max(junction_forward_v, above({$node}, dd))
  end

  * wells over the substrate
  let junction_forward_v = max(junction_forward_v, above(ss, t))
  let junction_forward_v = max(junction_forward_v, above(ss, dd))
end

print vgs_max_v vgd_max_v vds_max_v junction_forward_v

* margins against corner vdd + 0.1 V and against forward bias
let stress_limit = vecmax(v(vdda)) + 0.1
let stress_margin_v = stress_limit - max(max(vgs_max_v, vgd_max_v), vds_max_v)
let junction_margin_v = -junction_forward_v
print stress_margin_v junction_margin_v
.endc
