# Test case: stand-in off table, a subset of sizing/off_table.tcl as sizing/leakage.tcl wrote it on 2026-12-20
set off_table {
    nfet_01v8 {
        tt {
            {0.42 0.15} {total 3.25139e-14 channel 3.01902e-14 gidl 0.00000e+00 junction 2.30328e-15 gate 0.00000e+00 on 1.85374e-04 ad 0.1218 pd 1.42}
            {0.42 0.17} {total 8.40820e-15 channel 6.11149e-15 gidl 0.00000e+00 junction 2.29060e-15 gate 0.00000e+00 on 1.71140e-04 ad 0.1176 pd 1.4}
            {0.65 0.15} {total 1.15666e-13 channel 1.13106e-13 gidl 0.00000e+00 junction 2.47630e-15 gate 0.00000e+00 on 2.96153e-04 ad 0.1885 pd 1.88}
            {0.65 0.17} {total 1.03893e-13 channel 1.01227e-13 gidl 0.00000e+00 junction 2.46022e-15 gate 0.00000e+00 on 2.80260e-04 ad 0.182 pd 1.86}
            {1.00 0.15} {total 2.08254e-13 channel 2.05371e-13 gidl 0.00000e+00 junction 2.73959e-15 gate 0.00000e+00 on 4.76884e-04 ad 0.29 pd 2.58}
            {1.00 0.17} {total 2.76584e-14 channel 2.49270e-14 gidl 0.00000e+00 junction 2.71833e-15 gate 0.00000e+00 on 4.31575e-04 ad 0.28 pd 2.56}
        }
        ss {
            {0.42 0.15} {total 1.12066e-12 channel 9.50353e-14 gidl 0.00000e+00 junction 1.02562e-12 gate 0.00000e+00 ad 0.1218 pd 1.42}
            {0.42 0.17} {total 1.00791e-12 channel 8.07800e-15 gidl 0.00000e+00 junction 9.99828e-13 gate 0.00000e+00 ad 0.1176 pd 1.4}
            {0.65 0.15} {total 4.19455e-12 channel 2.81534e-12 gidl 0.00000e+00 junction 1.37767e-12 gate 0.00000e+00 ad 0.1885 pd 1.88}
            {0.65 0.17} {total 4.42127e-12 channel 3.07422e-12 gidl 0.00000e+00 junction 1.34495e-12 gate 0.00000e+00 ad 0.182 pd 1.86}
            {1.00 0.15} {total 3.88063e-12 channel 1.96685e-12 gidl 0.00000e+00 junction 1.91339e-12 gate 0.00000e+00 ad 0.29 pd 2.58}
            {1.00 0.17} {total 2.30286e-12 channel 4.32663e-13 gidl 0.00000e+00 junction 1.87013e-12 gate 0.00000e+00 ad 0.28 pd 2.56}
        }
        ff_hot {
            {0.42 0.15} {total 2.66641e-11 channel 2.56381e-11 gidl 0.00000e+00 junction 1.02597e-12 gate 0.00000e+00 ad 0.1218 pd 1.42}
            {0.42 0.17} {total 1.43598e-11 channel 1.33274e-11 gidl 0.00000e+00 junction 1.00018e-12 gate 0.00000e+00 ad 0.1176 pd 1.4}
            {0.65 0.15} {total 3.99070e-11 channel 3.85290e-11 gidl 0.00000e+00 junction 1.37802e-12 gate 0.00000e+00 ad 0.1885 pd 1.88}
            {0.65 0.17} {total 2.35291e-11 channel 2.21232e-11 gidl 0.00000e+00 junction 1.34530e-12 gate 0.00000e+00 ad 0.182 pd 1.86}
            {1.00 0.15} {total 8.14635e-11 channel 7.94263e-11 gidl 0.00000e+00 junction 1.91374e-12 gate 0.00000e+00 ad 0.29 pd 2.58}
            {1.00 0.17} {total 1.94834e-11 channel 1.75902e-11 gidl 0.00000e+00 junction 1.87048e-12 gate 0.00000e+00 ad 0.28 pd 2.56}
        }
    }
    pfet_01v8_hvt {
        tt {
            {0.42 0.15} {total 2.25321e-12 channel 2.36052e-15 gidl 2.24862e-12 junction 2.23477e-15 gate 0.00000e+00 on 5.54418e-05 ad 0.1218 pd 1.42}
            {0.42 0.25} {total 1.80119e-12 channel 1.06845e-16 gidl 1.79889e-12 junction 2.19119e-15 gate 0.00000e+00 on 3.94590e-05 ad 0.1008 pd 1.32}
            {0.42 0.50} {total 6.16609e-13 channel 2.01785e-17 gidl 6.14506e-13 junction 2.08225e-15 gate 0.00000e+00 on 1.88156e-05 ad 0.0483 pd 1.07}
            {0.84 0.15} {total 1.47375e-12 channel 5.23104e-15 gidl 1.46610e-12 junction 2.41819e-15 gate 0.00000e+00 on 1.12656e-04 ad 0.2436 pd 2.26}
            {0.84 0.25} {total 1.34800e-13 channel 5.90584e-17 gidl 1.32366e-13 junction 2.37437e-15 gate 0.00000e+00 on 6.62393e-05 ad 0.2016 pd 2.16}
            {0.84 0.50} {total 4.42866e-13 channel 1.36224e-18 gidl 4.40600e-13 junction 2.26482e-15 gate 0.00000e+00 on 3.27662e-05 ad 0.0966 pd 1.91}
            {1.00 0.15} {total 1.50614e-12 channel 4.57084e-15 gidl 1.49908e-12 junction 2.48806e-15 gate 0.00000e+00 on 1.33735e-04 ad 0.29 pd 2.58}
            {1.00 0.25} {total 2.34721e-14 channel 6.95154e-17 gidl 2.09585e-14 junction 2.44415e-15 gate 0.00000e+00 on 7.91692e-05 ad 0.24 pd 2.48}
            {1.00 0.50} {total 2.84193e-13 channel 1.09471e-18 gidl 2.81858e-13 junction 2.33437e-15 gate 0.00000e+00 on 3.87426e-05 ad 0.115 pd 2.23}
        }
        ss {
            {0.42 0.15} {total 1.77175e-12 channel 6.80189e-14 gidl 5.93503e-13 junction 1.11023e-12 gate 0.00000e+00 ad 0.1218 pd 1.42}
            {0.42 0.25} {total 1.49281e-12 channel 2.22539e-14 gidl 4.71448e-13 junction 9.99105e-13 gate 0.00000e+00 ad 0.1008 pd 1.32}
            {0.42 0.50} {total 4.38609e-07 channel 4.38608e-07 gidl 1.47311e-13 junction 7.21304e-13 gate 0.00000e+00 ad 0.0483 pd 1.07}
            {0.84 0.15} {total 2.30321e-12 channel 4.33644e-13 gidl 2.91647e-13 junction 1.57791e-12 gate 0.00000e+00 ad 0.2436 pd 2.26}
            {0.84 0.25} {total 1.52896e-12 channel 2.05821e-14 gidl 4.21987e-14 junction 1.46618e-12 gate 0.00000e+00 ad 0.2016 pd 2.16}
            {0.84 0.50} {total 1.31031e-12 channel 1.48848e-15 gidl 1.21974e-13 junction 1.18684e-12 gate 0.00000e+00 ad 0.0966 pd 1.91}
            {1.00 0.15} {total 2.43649e-12 channel 4.33560e-13 gidl 2.46848e-13 junction 1.75608e-12 gate 0.00000e+00 ad 0.29 pd 2.58}
            {1.00 0.25} {total 1.66929e-12 channel 2.08843e-14 gidl 4.29579e-15 junction 1.64411e-12 gate 0.00000e+00 ad 0.24 pd 2.48}
            {1.00 0.50} {total 1.44672e-12 channel 1.41289e-15 gidl 8.11165e-14 junction 1.36419e-12 gate 0.00000e+00 ad 0.115 pd 2.23}
        }
        ff_hot {
            {0.42 0.15} {total 4.77761e-11 channel 4.19044e-11 gidl 4.76064e-12 junction 1.11058e-12 gate 0.00000e+00 ad 0.1218 pd 1.42}
            {0.42 0.25} {total 5.59092e-12 channel 6.02287e-13 gidl 3.98918e-12 junction 9.99455e-13 gate 0.00000e+00 ad 0.1008 pd 1.32}
            {0.42 0.50} {total 2.23119e-12 channel 2.80274e-14 gidl 1.48151e-12 junction 7.21654e-13 gate 0.00000e+00 ad 0.0483 pd 1.07}
            {0.84 0.15} {total 1.84595e-10 channel 1.78525e-10 gidl 4.48995e-12 junction 1.57826e-12 gate 0.00000e+00 ad 0.2436 pd 2.26}
            {0.84 0.25} {total 2.03285e-12 channel 3.46901e-13 gidl 2.19413e-13 junction 1.46653e-12 gate 0.00000e+00 ad 0.2016 pd 2.16}
            {0.84 0.50} {total 2.09859e-12 channel 7.33077e-15 gidl 9.04067e-13 junction 1.18719e-12 gate 0.00000e+00 ad 0.0966 pd 1.91}
            {1.00 0.15} {total 1.91415e-10 channel 1.84814e-10 gidl 4.84293e-12 junction 1.75643e-12 gate 0.00000e+00 ad 0.29 pd 2.58}
            {1.00 0.25} {total 2.04609e-12 channel 3.46784e-13 gidl 5.48430e-14 junction 1.64446e-12 gate 0.00000e+00 ad 0.24 pd 2.48}
            {1.00 0.50} {total 1.95913e-12 channel 7.37961e-15 gidl 5.87213e-13 junction 1.36454e-12 gate 0.00000e+00 ad 0.115 pd 2.23}
        }
    }
}
