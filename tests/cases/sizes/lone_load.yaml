# Sizes with a lone load on vbias, which the sizes reader refuses because the two inverters would be loaded unequally.
cell: threshold_detector
confirmation: none
driver_stages: 6
devices:
  mp_tail:
    w: 128
    l: 0.15
    nf: 16
  mn_tail:
    w: 128
    l: 0.15
    nf: 16
  mp_ref:
    w: 48
    l: 0.15
    nf: 12
  mn_ref:
    w: 16
    l: 0.15
    nf: 4
  mp_sig:
    w: 52
    l: 0.15
    nf: 13
  mn_sig:
    w: 16
    l: 0.15
    nf: 4
  mp_inv:
    w: 8
    l: 0.15
    nf: 2
  mn_inv:
    w: 4
    l: 0.15
    nf: 1
  mn_follow:
    w: 2
    l: 0.15
    nf: 1
  mp_follow:
    w: 4
    l: 0.15
    nf: 1
  mn_feedback:
    w: 0.42
    l: 0.3
    nf: 1
  mp_feedback:
    w: 1
    l: 0.15
    nf: 1
  mp_drv1:
    w: 4
    l: 0.15
    nf: 1
  mn_drv1:
    w: 2
    l: 0.15
    nf: 1
  mp_drv2:
    w: 9
    l: 0.15
    nf: 2
  mn_drv2:
    w: 4
    l: 0.15
    nf: 1
  mp_drv3:
    w: 20
    l: 0.15
    nf: 4
  mn_drv3:
    w: 9
    l: 0.15
    nf: 2
  mp_drv4:
    w: 40
    l: 0.15
    nf: 5
  mn_drv4:
    w: 18
    l: 0.15
    nf: 3
  mp_drv5:
    w: 80
    l: 0.15
    nf: 10
  mn_drv5:
    w: 36
    l: 0.15
    nf: 5
  mp_drv6:
    w: 160
    l: 0.15
    nf: 20
  mn_drv6:
    w: 72
    l: 0.15
    nf: 9
  mn_ref_load:
    w: 16
    l: 1
    nf: 4
