# Preamp gate line beside the amp track

With the first clean layout, the decide bench on the extracted preamp and
comparator (a scratch configuration beside signoff/comparator.toml, run by
`signoff sim ... decide --corner tt`) made 4 wrong decisions, against none
on the schematic. The preamp output sat about 45 mV low in every slot,
about 1.5 mV at the input. preamp_loop at all four corners still passed,
since the loop margins do not see an offset.

The extraction showed 1.48 fF from gn to amp against 0.51 fF from gp. The gn
line ran 0.6 um below the amp track along its whole length. Both gates float
while amplifying, so amp rising by 1.8 V moved gn about 1 mV further than gp
after the offset had been stored.

The logic tracks now sit 0.6 um higher, a vss line runs between them and the
gate lines, and the hold track crosses both gate risers. Both gates now see
0.08 fF from amp, 0.15 fF from hold and 0.13 fF from park. The same run
makes no wrong decision, and the output offset is about 0.2 mV.
