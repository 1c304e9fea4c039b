# Channel: loss at 8 GHz read off a log sweep

tools/plot_channel.py first printed the ladder loss at the sweep point nearest 8 GHz and gave
-13.955 dB, against -14.003 dB from an AC point exactly at 8 GHz. With 50 points a decade the
nearest point is 7.94 GHz, and the loss slope there is about 1 dB a GHz. The script now
interpolates the loss in log frequency at 8 GHz (-14.004 dB). The test takes the figure from its
linear 50 MHz grid, which holds 8 GHz exactly.
