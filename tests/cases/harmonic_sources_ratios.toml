[predistorted]
d = 0.02322593
a = 0.16485666
c = 0.32311905
b = 0.02311072
