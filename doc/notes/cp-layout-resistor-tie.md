# pump layout: resistor rings tied short of their contact

The first drawn pump failed DRC at the top left corners of the two resistors' tap rings: KLayout m1.2, m1.4, m1.5 and m1.6, and Magic met1.2 and met1.4, two to eight each (`signoff run CONFIG`, the configuration in doc/notes/cp-layout.md). Every ring was tied by a metal1 stub that started 0.06 um below the corner's mcon and ran up to the drain channel. The transistor rings lie below the channel, so their stubs covered the contact, but the resistors stand taller than the row and reach above the channel. Their stubs ran down from below the contact, leaving the mcon with no metal1 enclosure and a 0.06 um gap to the stub.

Each tie now has its own metal1 pad over the mcon (0.03 um beyond it at the sides, 0.06 um above and below), and the stub starts at the contact's centre in whichever direction its track lies. DRC then passed with no violation.
