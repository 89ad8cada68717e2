# Via pads at narrow track pitch

Three rule failures came from via pads on metal3 tracks, each shown by
`signoff run signoff/lavets_core.toml --only drc` on the working tree.

- Before 39ef7c1, two via pads 0.7 um apart on one track left a 0.2 um notch between them: met3.2 at 10
  places in Magic. Pads closer than 0.9 um along a track are now joined.
- At 0.7 um track pitch (93a70ca) the pads were cut to the via's own enclosure, and the metal3 that a
  metal2 to metal4 stack passes through then had 0.139 um2: met3.6 at 309 places in Magic and 103 in
  KLayout. Such a stack now has a 0.5 um square of metal3. Those squares at spine taps on the CMFB's
  metal4 tracks then came 0.2 um from their neighbours' (m3.2, 18 places), so metal4 tracks keep a
  1.0 um pitch.
- The CMFB's bottom-plate straps turned to metal2 0.7 um above the first track, 0.265 um from its pad
  (m3.2, 2 places). The bottom-plate channel now starts 0.3 um lower.

The same run passed DRC on 93a70ca.
