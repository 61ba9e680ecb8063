cell: threshold_detector
driver_stages: 2
devices:
  mp_tail: {w: 128, l: 0.15, nf: 16}
  mn_tail: {w: 128, l: 0.15, nf: 16}
  mp_ref: {w: 48, l: 0.15, nf: 12}
  mn_ref: {w: 16, l: 0.15, nf: 4}
  mp_sig: {w: 52, l: 0.15, nf: 13}
  mn_sig: {w: 16, l: 0.15, nf: 4}
  mp_inv: {w: 8, l: 0.15, nf: 2}
  mn_inv: {w: 4, l: 0.15, nf: 1}
  mn_follow: {w: 2, l: 0.15, nf: 1}
  mp_follow: {w: 4, l: 0.15, nf: 1}
  mn_feedback: {w: 0.42, l: 0.3, nf: 1}
  mp_feedback: {w: 1, l: 0.15, nf: 1}
  mp_drv1: {w: 4, l: 0.15, nf: 1}
  mn_drv1: {w: 2, l: 0.15, nf: 1}
  mp_drv2: {w: 11, l: 0.15, nf: 2}
  mn_drv2: {w: 5, l: 0.15, nf: 1}
