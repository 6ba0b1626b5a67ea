* npn13G2 unit: VBE shift for a 10% larger area and for 10% on single model parameters
.lib cornerHBT.lib hbt_typ_mismatch
.temp 27

XA ca qa 0 0 npn13G2 Nx=1

* collector held at 1 V
Vca ca 0 1

* base current sense
Vba ba qa 0

* collector current servo, as in the pair bench
Iba 0 ba 1u
BA ba 0 i = -i(Vca) - 1u * tanh(i(Vba) / 1u)

.control
setplot const
let vbe_mv = 0

* the mismatch draw is overwritten, so every run starts from area 1
alter @q.xa.qnpn13g2[area] = 1
op
let vbe_mv = 1000 * v(ba)
let const.vbe_mv = vbe_mv
print vbe_mv

alter @q.xa.qnpn13g2[area] = 1.1
op
let area_shift_mv = 1000 * v(ba) - const.vbe_mv
print area_shift_mv

* one process scale of the kit's card at a time, through its global parameters
foreach name vbic_is vbic_ibei vbic_re vbic_rbx vbic_rcx vbic_cje vbic_cjc
  alterparam $name = 1.1
  reset
  alter @q.xa.qnpn13g2[area] = 1
  op
  let {$name}_shift_mv = 1000 * v(ba) - const.vbe_mv
  print {$name}_shift_mv
  alterparam $name = 1
end
.endc

.end
