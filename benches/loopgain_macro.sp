* rrbuf follower loop gain on the whole extracted top cell, which the sign-off tool supplies
.include benches/loopgain_follower.inc
.end
