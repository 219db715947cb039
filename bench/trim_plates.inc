* ==============================================================================
* trim_plates.inc : lowest voltage of every trim plate on both sides
* ==============================================================================

meas tran tp_p5 min v(xadc.xcore.xcdac_p.t5)
meas tran tp_p4 min v(xadc.xcore.xcdac_p.t4)
meas tran tp_p3 min v(xadc.xcore.xcdac_p.t3)
meas tran tp_p2 min v(xadc.xcore.xcdac_p.t2)
meas tran tp_p1 min v(xadc.xcore.xcdac_p.t1)
meas tran tp_p0 min v(xadc.xcore.xcdac_p.t0)
meas tran tp_n5 min v(xadc.xcore.xcdac_n.t5)
meas tran tp_n4 min v(xadc.xcore.xcdac_n.t4)
meas tran tp_n3 min v(xadc.xcore.xcdac_n.t3)
meas tran tp_n2 min v(xadc.xcore.xcdac_n.t2)
meas tran tp_n1 min v(xadc.xcore.xcdac_n.t1)
meas tran tp_n0 min v(xadc.xcore.xcdac_n.t0)
let trim_plate_min_v = tp_p5
if tp_p4 lt trim_plate_min_v
  let trim_plate_min_v = tp_p4
end
if tp_p3 lt trim_plate_min_v
  let trim_plate_min_v = tp_p3
end
if tp_p2 lt trim_plate_min_v
  let trim_plate_min_v = tp_p2
end
if tp_p1 lt trim_plate_min_v
  let trim_plate_min_v = tp_p1
end
if tp_p0 lt trim_plate_min_v
  let trim_plate_min_v = tp_p0
end
if tp_n5 lt trim_plate_min_v
  let trim_plate_min_v = tp_n5
end
if tp_n4 lt trim_plate_min_v
  let trim_plate_min_v = tp_n4
end
if tp_n3 lt trim_plate_min_v
  let trim_plate_min_v = tp_n3
end
if tp_n2 lt trim_plate_min_v
  let trim_plate_min_v = tp_n2
end
if tp_n1 lt trim_plate_min_v
  let trim_plate_min_v = tp_n1
end
if tp_n0 lt trim_plate_min_v
  let trim_plate_min_v = tp_n0
end
print trim_plate_min_v
