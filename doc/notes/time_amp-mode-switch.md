# Time amplifier: switching the lines from fast to slow

The time amplifier runs both inverter lines fast (1X and NX branches on) until the start edge has travelled about 110 ps, then slow (1X alone). The gap between the edges, fixed in stages while both run fast, is then read out at the slow speed, so the output lead is the input lead times the speed ratio. Three tries missed before the present circuit.

## Switch time from both edges

We first switched when both inputs had arrived, as an AND of the two lines. Driving the switch gates of ten stages took about 280 ps, and the edges had left the lines before the mode changed, so the gain was 1. The fix was to switch on the start edge alone (the published design's AND gate delay longer than the input lead) and to size the mode driver as a three-stage chain into about 20 fF. The time from the later input to the later output also drops, because spare line length is then run fast.

## Switch at the output

With the NX switch between the NX driver and the output, the mid node sat near a threshold below the rail before the edge, and the stack had to charge it first. Fast stages were about 40 % slower (45 against 28 ps for a rising stage), which cut the speed ratio to about 2.7. The switch went back to the rail side.

## Mid node trackers

With the switch on the rail side, the mid node is precharged to the rail while the line is fast and dumps that charge into the output when a slow stage fires. We added small trackers that pull the mid node to the output level once the line is slow. Each stage then reached its full slow speed only some 50 to 100 ps after the switch, so stages reached early ran faster than later ones. The gain at 10 ps input was 3.1 and at 40 ps 5.5, and the curve was far from straight. We removed the trackers. The charge dump is then the same in every stage from the first slow one on, and the response was straight to within 2 % with an ideal mode signal. The lost speed ratio is made up by the 0.3 um channel of the 1X devices.

## Skew between slow and fast

Rising stages are switched by slow (PMOS switches) and falling stages by fast (NMOS switches). Skew between the two moves the output by about 1.5 ps per ps, with a sign that depends on which stage each edge is in, so it shows as nonlinearity. The pass gate in the slow path is the trim: 0.7 um puts both crossings within 3 ps at tt. At ss and ff the skew drifts, and the ff gain rises from 3.8 at 10 ps to 5.3 at 60 ps.
