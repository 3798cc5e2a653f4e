* rrbuf follower loop gain by voltage injection between OUT and INN
.include spice/rrbuf.spice
.include benches/loopgain_follower.inc
.end
