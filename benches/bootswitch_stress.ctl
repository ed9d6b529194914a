* Bootstrapped switch stress and junction figures
.control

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
  let pg = v(x{$side}.pgate)
  let m = v(x{$side}.mid)
  let la = v(x{$side}.late)
  let k = v(x{$side}.kick)
  let kb = v(x{$side}.kick_b)
  let sp = v(smp)
  let sn = v(smp_b)
  let dd = v(vdda)
  let ss = v(vss)

  * Mswitch, Minput, Mbottom, Mcharge, Mtop, Mclamp, Mtop_off,
  * Mfollow, Mkick, Mguard, Mdischarge, Mlift, Mdelay_p, Mdelay_n,
  * Mkick_p, Mkick_n, Mbuffer_p, Mbuffer_n (d g s)
  let vgs_max_v = max(vgs_max_v, vecmax(abs(g - vo)))
  let vgd_max_v = max(vgd_max_v, vecmax(abs(g - vi)))
  let vds_max_v = max(vds_max_v, vecmax(abs(vi - vo)))
  let vgs_max_v = max(vgs_max_v, vecmax(abs(g - b)))
  let vgd_max_v = max(vgd_max_v, vecmax(abs(g - vi)))
  let vds_max_v = max(vds_max_v, vecmax(abs(vi - b)))
  let vgs_max_v = max(vgs_max_v, vecmax(abs(la - ss)))
  let vgd_max_v = max(vgd_max_v, vecmax(abs(la - b)))
  let vds_max_v = max(vds_max_v, vecmax(abs(b - ss)))
  let vgs_max_v = max(vgs_max_v, vecmax(abs(g - dd)))
  let vgd_max_v = max(vgd_max_v, vecmax(abs(g - t)))
  let vds_max_v = max(vds_max_v, vecmax(abs(t - dd)))
  let vgs_max_v = max(vgs_max_v, vecmax(abs(pg - t)))
  let vgd_max_v = max(vgd_max_v, vecmax(abs(pg - g)))
  let vds_max_v = max(vds_max_v, vecmax(abs(g - t)))
  let vgs_max_v = max(vgs_max_v, vecmax(abs(pg - b)))
  let vgd_max_v = max(vgd_max_v, vecmax(abs(pg - g)))
  let vds_max_v = max(vds_max_v, vecmax(abs(g - b)))
  let vgs_max_v = max(vgs_max_v, vecmax(abs(g - t)))
  let vgd_max_v = max(vgd_max_v, vecmax(abs(g - pg)))
  let vds_max_v = max(vds_max_v, vecmax(abs(pg - t)))
  let vgs_max_v = max(vgs_max_v, vecmax(abs(g - b)))
  let vgd_max_v = max(vgd_max_v, vecmax(abs(g - pg)))
  let vds_max_v = max(vds_max_v, vecmax(abs(pg - b)))
  let vgs_max_v = max(vgs_max_v, vecmax(abs(sn - pg)))
  let vgd_max_v = max(vgd_max_v, vecmax(abs(sn - b)))
  let vds_max_v = max(vds_max_v, vecmax(abs(b - pg)))
  let vgs_max_v = max(vgs_max_v, vecmax(abs(dd - m)))
  let vgd_max_v = max(vgd_max_v, vecmax(abs(dd - g)))
  let vds_max_v = max(vds_max_v, vecmax(abs(g - m)))
  let vgs_max_v = max(vgs_max_v, vecmax(abs(la - ss)))
  let vgd_max_v = max(vgd_max_v, vecmax(abs(la - m)))
  let vds_max_v = max(vds_max_v, vecmax(abs(m - ss)))
  let vgs_max_v = max(vgs_max_v, vecmax(abs(sn - dd)))
  let vgd_max_v = max(vgd_max_v, vecmax(abs(sn - m)))
  let vds_max_v = max(vds_max_v, vecmax(abs(m - dd)))
  let vgs_max_v = max(vgs_max_v, vecmax(abs(sp - dd)))
  let vgd_max_v = max(vgd_max_v, vecmax(abs(sp - la)))
  let vds_max_v = max(vds_max_v, vecmax(abs(la - dd)))
  let vgs_max_v = max(vgs_max_v, vecmax(abs(sp - ss)))
  let vgd_max_v = max(vgd_max_v, vecmax(abs(sp - la)))
  let vds_max_v = max(vds_max_v, vecmax(abs(la - ss)))
  let vgs_max_v = max(vgs_max_v, vecmax(abs(kb - dd)))
  let vgd_max_v = max(vgd_max_v, vecmax(abs(kb - k)))
  let vds_max_v = max(vds_max_v, vecmax(abs(k - dd)))
  let vgs_max_v = max(vgs_max_v, vecmax(abs(kb - ss)))
  let vgd_max_v = max(vgd_max_v, vecmax(abs(kb - k)))
  let vds_max_v = max(vds_max_v, vecmax(abs(k - ss)))
  let vgs_max_v = max(vgs_max_v, vecmax(abs(sn - dd)))
  let vgd_max_v = max(vgd_max_v, vecmax(abs(sn - kb)))
  let vds_max_v = max(vds_max_v, vecmax(abs(kb - dd)))
  let vgs_max_v = max(vgs_max_v, vecmax(abs(sn - ss)))
  let vgd_max_v = max(vgd_max_v, vecmax(abs(sn - kb)))
  let vds_max_v = max(vds_max_v, vecmax(abs(kb - ss)))

  * n diffusions over the substrate, p diffusions over their wells, the wells over the substrate
  let junction_forward_v = max(junction_forward_v, vecmax(ss - vi))
  let junction_forward_v = max(junction_forward_v, vecmax(ss - vo))
  let junction_forward_v = max(junction_forward_v, vecmax(ss - b))
  let junction_forward_v = max(junction_forward_v, vecmax(ss - g))
  let junction_forward_v = max(junction_forward_v, vecmax(ss - pg))
  let junction_forward_v = max(junction_forward_v, vecmax(ss - m))
  let junction_forward_v = max(junction_forward_v, vecmax(ss - la))
  let junction_forward_v = max(junction_forward_v, vecmax(ss - k))
  let junction_forward_v = max(junction_forward_v, vecmax(ss - kb))
  let junction_forward_v = max(junction_forward_v, vecmax(dd - t))
  let junction_forward_v = max(junction_forward_v, vecmax(g - t))
  let junction_forward_v = max(junction_forward_v, vecmax(pg - t))
  let junction_forward_v = max(junction_forward_v, vecmax(b - pg))
  let junction_forward_v = max(junction_forward_v, vecmax(m - dd))
  let junction_forward_v = max(junction_forward_v, vecmax(la - dd))
  let junction_forward_v = max(junction_forward_v, vecmax(k - dd))
  let junction_forward_v = max(junction_forward_v, vecmax(kb - dd))
  let junction_forward_v = max(junction_forward_v, vecmax(ss - t))
end

print vgs_max_v vgd_max_v vds_max_v junction_forward_v

* margins against corner vdd + 0.1 V and against forward bias
let stress_limit = vecmax(v(vdda)) + 0.1
let stress_margin_v = stress_limit - max(max(vgs_max_v, vgd_max_v), vds_max_v)
let junction_margin_v = -junction_forward_v
print stress_margin_v junction_margin_v
.endc
