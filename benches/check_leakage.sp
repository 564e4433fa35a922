* Sleep leakage of every vector of axtune_einvn_1, axtune_mux2_1 and axtune_ebufn_2 at tt, 25 C
* Each cell has four supply sources of its own, so that the currents of VPWR,
* VPB, VGND and VNB are read apart and summed by the test that runs this deck.
* Models and the extracted cells come from that test.

* EINVN_1 WITH Z FREE, FOR THE DRIVEN VECTORS
vpwr_e VPWR_E 0 1.8
vpb_e VPB_E 0 1.8
vgnd_e VGND_E 0 0
vnb_e VNB_E 0 0
va A 0 0
vte TE_B 0 0
xe A TE_B VGND_E VNB_E VPB_E VPWR_E Z_E axtune_einvn_1

* EINVN_1 WITH Z HELD, FOR THE VECTORS WITH THE DRIVER OFF
vpwr_h VPWR_H 0 1.8
vpb_h VPB_H 0 1.8
vgnd_h VGND_H 0 0
vnb_h VNB_H 0 0
vz Z_H 0 0
xh A TE_B VGND_H VNB_H VPB_H VPWR_H Z_H axtune_einvn_1

* MUX2_1
vpwr_m VPWR_M 0 1.8
vpb_m VPB_M 0 1.8
vgnd_m VGND_M 0 0
vnb_m VNB_M 0 0
va0 A0 0 0
va1 A1 0 0
vs S 0 0
xm A0 A1 S VGND_M VNB_M VPB_M VPWR_M X_M axtune_mux2_1

* EBUFN_2 WITH Z FREE AND WITH Z HELD
vpwr_f VPWR_F 0 1.8
vpb_f VPB_F 0 1.8
vgnd_f VGND_F 0 0
vnb_f VNB_F 0 0
xf A TE_B VGND_F VNB_F VPB_F VPWR_F Z_F axtune_ebufn_2
vpwr_g VPWR_G 0 1.8
vpb_g VPB_G 0 1.8
vgnd_g VGND_G 0 0
vnb_g VNB_G 0 0
xg A TE_B VGND_G VNB_G VPB_G VPWR_G Z_H axtune_ebufn_2

.control
foreach a 0 1.8
  foreach te 0 1.8
    foreach z 0 1.8
      alter va dc = $a
      alter vte dc = $te
      alter vz dc = $z
      op
      echo "einvn a=$a te_b=$te z=$z"
      print i(vpwr_e) i(vpb_e) i(vgnd_e) i(vnb_e) i(vpwr_h) i(vpb_h) i(vgnd_h) i(vnb_h)
      echo "ebufn a=$a te_b=$te z=$z"
      print i(vpwr_f) i(vpb_f) i(vgnd_f) i(vnb_f) i(vpwr_g) i(vpb_g) i(vgnd_g) i(vnb_g)
    end
  end
end
foreach a0 0 1.8
  foreach a1 0 1.8
    foreach s 0 1.8
      alter va0 dc = $a0
      alter va1 dc = $a1
      alter vs dc = $s
      op
      echo "mux2 a0=$a0 a1=$a1 s=$s"
      print i(vpwr_m) i(vpb_m) i(vgnd_m) i(vnb_m)
    end
  end
end
.endc
.end
