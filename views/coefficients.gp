if (ARGC != 8) {
    print "coefficients.gp: wants the data file, the picture and the least and greatest limits of a_in, a_l1 and a_l2"
    exit status 2
}

data = ARG1
picture = ARG2
array least[3]
array greatest[3]
least[1] = real(ARG3)
greatest[1] = real(ARG4)
least[2] = real(ARG5)
greatest[2] = real(ARG6)
least[3] = real(ARG7)
greatest[3] = real(ARG8)
array names[3] = ["a_in", "a_l1", "a_l2"]

set terminal pngcairo size 880,820 font "sans,10" noenhanced
set output picture
set datafile separator "\t"

stats data using 1 nooutput
set multiplot layout 3,1 margins 0.1, 0.97, 0.17, 0.98 spacing 0, 0.02
set grid ytics
set xrange [0.5:STATS_max + 0.5]
set offsets 0, 0, graph 0.08, graph 0.08
unset key

# autoscale takes in the limit lines, so each panel shows both limits
do for [k = 1:3] {
    if (k < 3) {
        set format x ""
        set xtics 1
    } else {
        set format x
        set xtics rotate by 60 right
    }
    set ylabel names[k]
    if (k < 3) {
        plot data using 1:(column(k + 2)) with linespoints pt 7 ps 0.8 lc rgb "#1f4e99" title names[k], \
            least[k] with lines dt 2 lc rgb "#b02020" title "limits", \
            greatest[k] with lines dt 2 lc rgb "#b02020" notitle
    } else {
        plot data using 1:(column(k + 2)):xtic(2) with linespoints pt 7 ps 0.8 lc rgb "#1f4e99" title names[k], \
            least[k] with lines dt 2 lc rgb "#b02020" title "limits", \
            greatest[k] with lines dt 2 lc rgb "#b02020" notitle
    }
}
unset multiplot
