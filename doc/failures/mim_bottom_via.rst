Via on the Miller capacitor's bottom-plate strip
================================================

The bottom plate of the Miller capacitor was first joined by a metal3 to metal4 via placed on the strip of vias that the kit's generator already draws beside the top plate. The two via areas merged into one long via (via3.1_b). A via on the top plate would have been worse, because its metal3 pad joins the bottom plate and shorts out to xc.

Both plates now leave on metal4 alone. The top plate rises straight from its own metal4, and the bottom plate from the metal4 of the generator's strip.
