* Code pins as one weighted sum in volts: code_word is the code times the logic high level
let code_word = v(code7)*128 + v(code6)*64 + v(code5)*32 + v(code4)*16 + v(code3)*8 + v(code2)*4 + v(code1)*2 + v(code0)
