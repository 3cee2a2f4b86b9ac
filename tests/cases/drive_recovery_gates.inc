* gates from the state code on code, bit k on tap k, and the n gates from ncode
bp0 p0 0 v = 1.8 * (floor(v(code) / 1) - 2 * floor(v(code) / 2))
bn0 n0 0 v = 1.8 * (1 - floor(v(ncode) / 1) + 2 * floor(v(ncode) / 2))
bp1 p1 0 v = 1.8 * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
bn1 n1 0 v = 1.8 * (1 - floor(v(ncode) / 2) + 2 * floor(v(ncode) / 4))
bp2 p2 0 v = 1.8 * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
bn2 n2 0 v = 1.8 * (1 - floor(v(ncode) / 4) + 2 * floor(v(ncode) / 8))
bp3 p3 0 v = 1.8 * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
bn3 n3 0 v = 1.8 * (1 - floor(v(ncode) / 8) + 2 * floor(v(ncode) / 16))
bp4 p4 0 v = 1.8 * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
bn4 n4 0 v = 1.8 * (1 - floor(v(ncode) / 16) + 2 * floor(v(ncode) / 32))
bp5 p5 0 v = 1.8 * (floor(v(code) / 32) - 2 * floor(v(code) / 64))
bn5 n5 0 v = 1.8 * (1 - floor(v(ncode) / 32) + 2 * floor(v(ncode) / 64))
bp6 p6 0 v = 1.8 * (floor(v(code) / 64) - 2 * floor(v(code) / 128))
bn6 n6 0 v = 1.8 * (1 - floor(v(ncode) / 64) + 2 * floor(v(ncode) / 128))
bp7 p7 0 v = 1.8 * (floor(v(code) / 128) - 2 * floor(v(code) / 256))
bn7 n7 0 v = 1.8 * (1 - floor(v(ncode) / 128) + 2 * floor(v(ncode) / 256))
