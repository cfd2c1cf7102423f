// Written by tests/cases/nets/write_cases.py; edit the generator, not this file
*SPEF "IEEE 1481-1999"
*DESIGN "mesh_16x16_1"
*DATE "0"
*VENDOR "ivory-span"
*PROGRAM "tests/cases/nets/write_cases.py"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 mesh
*2 ud
*3 u1
*4 u2
*5 u3

*PORTS
in I
out1 O
out2 O
out3 O

*D_NET *1 262
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *1:1 1
2 *1:2 1
3 *1:4 1
4 *1:6 1
5 *1:8 1
6 *1:10 1
7 *1:12 1
8 *1:14 1
9 *1:16 1
10 *1:18 1
11 *1:20 1
12 *1:22 1
13 *1:24 1
14 *1:26 1
15 *1:28 1
16 *1:30 1
17 *1:3 1
18 *1:5 1
19 *1:7 1
20 *1:9 1
21 *1:11 1
22 *1:13 1
23 *1:15 1
24 *1:17 1
25 *1:19 1
26 *1:21 1
27 *1:23 1
28 *1:25 1
29 *1:27 1
30 *1:29 1
31 *1:31 1
32 *1:32 1
33 *1:33 1
34 *1:34 1
35 *1:35 1
36 *1:36 1
37 *1:37 1
38 *1:38 1
39 *1:39 1
40 *1:40 1
41 *1:41 1
42 *1:42 1
43 *1:43 1
44 *1:44 1
45 *1:45 1
46 *1:46 1
47 *1:47 1
48 *1:48 1
49 *1:49 1
50 *1:50 1
51 *1:51 1
52 *1:52 1
53 *1:53 1
54 *1:54 1
55 *1:55 1
56 *1:56 1
57 *1:57 1
58 *1:58 1
59 *1:59 1
60 *1:60 1
61 *1:61 1
62 *1:62 1
63 *1:63 1
64 *1:64 1
65 *1:65 1
66 *1:66 1
67 *1:67 1
68 *1:68 1
69 *1:69 1
70 *1:70 1
71 *1:71 1
72 *1:72 1
73 *1:73 1
74 *1:74 1
75 *1:75 1
76 *1:76 1
77 *1:77 1
78 *1:78 1
79 *1:79 1
80 *1:80 1
81 *1:81 1
82 *1:82 1
83 *1:83 1
84 *1:84 1
85 *1:85 1
86 *1:86 1
87 *1:87 1
88 *1:88 1
89 *1:89 1
90 *1:90 1
91 *1:91 1
92 *1:92 1
93 *1:93 1
94 *1:94 1
95 *1:95 1
96 *1:96 1
97 *1:97 1
98 *1:98 1
99 *1:99 1
100 *1:100 1
101 *1:101 1
102 *1:102 1
103 *1:103 1
104 *1:104 1
105 *1:105 1
106 *1:106 1
107 *1:107 1
108 *1:108 1
109 *1:109 1
110 *1:110 1
111 *1:111 1
112 *1:112 1
113 *1:113 1
114 *1:114 1
115 *1:115 1
116 *1:116 1
117 *1:117 1
118 *1:118 1
119 *1:119 1
120 *1:120 1
121 *1:121 1
122 *1:122 1
123 *1:123 1
124 *1:124 1
125 *1:125 1
126 *1:126 1
127 *1:127 1
128 *1:128 1
129 *1:129 1
130 *1:130 1
131 *1:131 1
132 *1:132 1
133 *1:133 1
134 *1:134 1
135 *1:135 1
136 *1:136 1
137 *1:137 1
138 *1:138 1
139 *1:139 1
140 *1:140 1
141 *1:141 1
142 *1:142 1
143 *1:143 1
144 *4:A 1
145 *1:144 1
146 *1:145 1
147 *1:146 1
148 *1:147 1
149 *1:148 1
150 *1:149 1
151 *1:150 1
152 *1:151 1
153 *1:152 1
154 *1:153 1
155 *1:154 1
156 *1:155 1
157 *1:156 1
158 *1:157 1
159 *1:158 1
160 *1:159 1
161 *1:160 1
162 *1:161 1
163 *1:162 1
164 *1:163 1
165 *1:164 1
166 *1:165 1
167 *1:166 1
168 *1:167 1
169 *1:168 1
170 *1:169 1
171 *1:170 1
172 *1:171 1
173 *1:172 1
174 *1:173 1
175 *1:174 1
176 *1:175 1
177 *1:176 1
178 *1:177 1
179 *1:178 1
180 *1:179 1
181 *1:180 1
182 *1:181 1
183 *1:182 1
184 *1:183 1
185 *1:184 1
186 *1:185 1
187 *1:186 1
188 *1:187 1
189 *1:188 1
190 *1:189 1
191 *1:190 1
192 *1:191 1
193 *1:192 1
194 *1:193 1
195 *1:194 1
196 *1:195 1
197 *1:196 1
198 *1:197 1
199 *1:198 1
200 *1:199 1
201 *1:200 1
202 *1:201 1
203 *1:202 1
204 *1:203 1
205 *1:204 1
206 *1:205 1
207 *1:206 1
208 *1:207 1
209 *1:208 1
210 *1:209 1
211 *1:210 1
212 *1:211 1
213 *1:212 1
214 *1:213 1
215 *1:214 1
216 *1:215 1
217 *1:216 1
218 *1:217 1
219 *1:218 1
220 *1:219 1
221 *1:220 1
222 *1:221 1
223 *1:222 1
224 *1:223 1
225 *1:224 1
226 *1:225 1
227 *1:226 1
228 *1:227 1
229 *1:228 1
230 *1:229 1
231 *1:230 1
232 *1:231 1
233 *1:232 1
234 *1:233 1
235 *1:234 1
236 *1:235 1
237 *1:236 1
238 *1:237 1
239 *1:238 1
240 *1:239 1
241 *1:240 1
242 *1:241 1
243 *1:242 1
244 *1:243 1
245 *1:244 1
246 *5:A 1
247 *1:245 1
248 *1:246 1
249 *1:247 1
250 *1:248 1
251 *1:249 1
252 *1:250 1
253 *1:251 1
254 *1:252 1
255 *1:253 1
256 *3:A 1
257 *3:A 2
258 *4:A 3
259 *5:A 1
*RES
1 *2:Y *1:1 10
2 *1:1 *1:2 10
3 *1:1 *1:3 10
4 *1:2 *1:4 10
5 *1:2 *1:5 10
6 *1:4 *1:6 10
7 *1:4 *1:7 10
8 *1:6 *1:8 10
9 *1:6 *1:9 10
10 *1:8 *1:10 10
11 *1:8 *1:11 10
12 *1:10 *1:12 10
13 *1:10 *1:13 10
14 *1:12 *1:14 10
15 *1:12 *1:15 10
16 *1:14 *1:16 10
17 *1:14 *1:17 10
18 *1:16 *1:18 10
19 *1:16 *1:19 10
20 *1:18 *1:20 10
21 *1:18 *1:21 10
22 *1:20 *1:22 10
23 *1:20 *1:23 10
24 *1:22 *1:24 10
25 *1:22 *1:25 10
26 *1:24 *1:26 10
27 *1:24 *1:27 10
28 *1:26 *1:28 10
29 *1:26 *1:29 10
30 *1:28 *1:30 10
31 *1:28 *1:31 10
32 *1:30 *1:32 10
33 *1:3 *1:5 10
34 *1:3 *1:33 10
35 *1:5 *1:7 10
36 *1:5 *1:34 10
37 *1:7 *1:9 10
38 *1:7 *1:35 10
39 *1:9 *1:11 10
40 *1:9 *1:36 10
41 *1:11 *1:13 10
42 *1:11 *1:37 10
43 *1:13 *1:15 10
44 *1:13 *1:38 10
45 *1:15 *1:17 10
46 *1:15 *1:39 10
47 *1:17 *1:19 10
48 *1:17 *1:40 10
49 *1:19 *1:21 10
50 *1:19 *1:41 10
51 *1:21 *1:23 10
52 *1:21 *1:42 10
53 *1:23 *1:25 10
54 *1:23 *1:43 10
55 *1:25 *1:27 10
56 *1:25 *1:44 10
57 *1:27 *1:29 10
58 *1:27 *1:45 10
59 *1:29 *1:31 10
60 *1:29 *1:46 10
61 *1:31 *1:32 10
62 *1:31 *1:47 10
63 *1:32 *1:48 10
64 *1:33 *1:34 10
65 *1:33 *1:49 10
66 *1:34 *1:35 10
67 *1:34 *1:50 10
68 *1:35 *1:36 10
69 *1:35 *1:51 10
70 *1:36 *1:37 10
71 *1:36 *1:52 10
72 *1:37 *1:38 10
73 *1:37 *1:53 10
74 *1:38 *1:39 10
75 *1:38 *1:54 10
76 *1:39 *1:40 10
77 *1:39 *1:55 10
78 *1:40 *1:41 10
79 *1:40 *1:56 10
80 *1:41 *1:42 10
81 *1:41 *1:57 10
82 *1:42 *1:43 10
83 *1:42 *1:58 10
84 *1:43 *1:44 10
85 *1:43 *1:59 10
86 *1:44 *1:45 10
87 *1:44 *1:60 10
88 *1:45 *1:46 10
89 *1:45 *1:61 10
90 *1:46 *1:47 10
91 *1:46 *1:62 10
92 *1:47 *1:48 10
93 *1:47 *1:63 10
94 *1:48 *1:64 10
95 *1:49 *1:50 10
96 *1:49 *1:65 10
97 *1:50 *1:51 10
98 *1:50 *1:66 10
99 *1:51 *1:52 10
100 *1:51 *1:67 10
101 *1:52 *1:53 10
102 *1:52 *1:68 10
103 *1:53 *1:54 10
104 *1:53 *1:69 10
105 *1:54 *1:55 10
106 *1:54 *1:70 10
107 *1:55 *1:56 10
108 *1:55 *1:71 10
109 *1:56 *1:57 10
110 *1:56 *1:72 10
111 *1:57 *1:58 10
112 *1:57 *1:73 10
113 *1:58 *1:59 10
114 *1:58 *1:74 10
115 *1:59 *1:60 10
116 *1:59 *1:75 10
117 *1:60 *1:61 10
118 *1:60 *1:76 10
119 *1:61 *1:62 10
120 *1:61 *1:77 10
121 *1:62 *1:63 10
122 *1:62 *1:78 10
123 *1:63 *1:64 10
124 *1:63 *1:79 10
125 *1:64 *1:80 10
126 *1:65 *1:66 10
127 *1:65 *1:81 10
128 *1:66 *1:67 10
129 *1:66 *1:82 10
130 *1:67 *1:68 10
131 *1:67 *1:83 10
132 *1:68 *1:69 10
133 *1:68 *1:84 10
134 *1:69 *1:70 10
135 *1:69 *1:85 10
136 *1:70 *1:71 10
137 *1:70 *1:86 10
138 *1:71 *1:72 10
139 *1:71 *1:87 10
140 *1:72 *1:73 10
141 *1:72 *1:88 10
142 *1:73 *1:74 10
143 *1:73 *1:89 10
144 *1:74 *1:75 10
145 *1:74 *1:90 10
146 *1:75 *1:76 10
147 *1:75 *1:91 10
148 *1:76 *1:77 10
149 *1:76 *1:92 10
150 *1:77 *1:78 10
151 *1:77 *1:93 10
152 *1:78 *1:79 10
153 *1:78 *1:94 10
154 *1:79 *1:80 10
155 *1:79 *1:95 10
156 *1:80 *1:96 10
157 *1:81 *1:82 10
158 *1:81 *1:97 10
159 *1:82 *1:83 10
160 *1:82 *1:98 10
161 *1:83 *1:84 10
162 *1:83 *1:99 10
163 *1:84 *1:85 10
164 *1:84 *1:100 10
165 *1:85 *1:86 10
166 *1:85 *1:101 10
167 *1:86 *1:87 10
168 *1:86 *1:102 10
169 *1:87 *1:88 10
170 *1:87 *1:103 10
171 *1:88 *1:89 10
172 *1:88 *1:104 10
173 *1:89 *1:90 10
174 *1:89 *1:105 10
175 *1:90 *1:91 10
176 *1:90 *1:106 10
177 *1:91 *1:92 10
178 *1:91 *1:107 10
179 *1:92 *1:93 10
180 *1:92 *1:108 10
181 *1:93 *1:94 10
182 *1:93 *1:109 10
183 *1:94 *1:95 10
184 *1:94 *1:110 10
185 *1:95 *1:96 10
186 *1:95 *1:111 10
187 *1:96 *1:112 10
188 *1:97 *1:98 10
189 *1:97 *1:113 10
190 *1:98 *1:99 10
191 *1:98 *1:114 10
192 *1:99 *1:100 10
193 *1:99 *1:115 10
194 *1:100 *1:101 10
195 *1:100 *1:116 10
196 *1:101 *1:102 10
197 *1:101 *1:117 10
198 *1:102 *1:103 10
199 *1:102 *1:118 10
200 *1:103 *1:104 10
201 *1:103 *1:119 10
202 *1:104 *1:105 10
203 *1:104 *1:120 10
204 *1:105 *1:106 10
205 *1:105 *1:121 10
206 *1:106 *1:107 10
207 *1:106 *1:122 10
208 *1:107 *1:108 10
209 *1:107 *1:123 10
210 *1:108 *1:109 10
211 *1:108 *1:124 10
212 *1:109 *1:110 10
213 *1:109 *1:125 10
214 *1:110 *1:111 10
215 *1:110 *1:126 10
216 *1:111 *1:112 10
217 *1:111 *1:127 10
218 *1:112 *1:128 10
219 *1:113 *1:114 10
220 *1:113 *1:129 10
221 *1:114 *1:115 10
222 *1:114 *1:130 10
223 *1:115 *1:116 10
224 *1:115 *1:131 10
225 *1:116 *1:117 10
226 *1:116 *1:132 10
227 *1:117 *1:118 10
228 *1:117 *1:133 10
229 *1:118 *1:119 10
230 *1:118 *1:134 10
231 *1:119 *1:120 10
232 *1:119 *1:135 10
233 *1:120 *1:121 10
234 *1:120 *1:136 10
235 *1:121 *1:122 10
236 *1:121 *1:137 10
237 *1:122 *1:123 10
238 *1:122 *1:138 10
239 *1:123 *1:124 10
240 *1:123 *1:139 10
241 *1:124 *1:125 10
242 *1:124 *1:140 10
243 *1:125 *1:126 10
244 *1:125 *1:141 10
245 *1:126 *1:127 10
246 *1:126 *1:142 10
247 *1:127 *1:128 10
248 *1:127 *1:143 10
249 *1:128 *4:A 10
250 *1:129 *1:130 10
251 *1:129 *1:144 10
252 *1:130 *1:131 10
253 *1:130 *1:145 10
254 *1:131 *1:132 10
255 *1:131 *1:146 10
256 *1:132 *1:133 10
257 *1:132 *1:147 10
258 *1:133 *1:134 10
259 *1:133 *1:148 10
260 *1:134 *1:135 10
261 *1:134 *1:149 10
262 *1:135 *1:136 10
263 *1:135 *1:150 10
264 *1:136 *1:137 10
265 *1:136 *1:151 10
266 *1:137 *1:138 10
267 *1:137 *1:152 10
268 *1:138 *1:139 10
269 *1:138 *1:153 10
270 *1:139 *1:140 10
271 *1:139 *1:154 10
272 *1:140 *1:141 10
273 *1:140 *1:155 10
274 *1:141 *1:142 10
275 *1:141 *1:156 10
276 *1:142 *1:143 10
277 *1:142 *1:157 10
278 *1:143 *4:A 10
279 *1:143 *1:158 10
280 *4:A *1:159 10
281 *1:144 *1:145 10
282 *1:144 *1:160 10
283 *1:145 *1:146 10
284 *1:145 *1:161 10
285 *1:146 *1:147 10
286 *1:146 *1:162 10
287 *1:147 *1:148 10
288 *1:147 *1:163 10
289 *1:148 *1:149 10
290 *1:148 *1:164 10
291 *1:149 *1:150 10
292 *1:149 *1:165 10
293 *1:150 *1:151 10
294 *1:150 *1:166 10
295 *1:151 *1:152 10
296 *1:151 *1:167 10
297 *1:152 *1:153 10
298 *1:152 *1:168 10
299 *1:153 *1:154 10
300 *1:153 *1:169 10
301 *1:154 *1:155 10
302 *1:154 *1:170 10
303 *1:155 *1:156 10
304 *1:155 *1:171 10
305 *1:156 *1:157 10
306 *1:156 *1:172 10
307 *1:157 *1:158 10
308 *1:157 *1:173 10
309 *1:158 *1:159 10
310 *1:158 *1:174 10
311 *1:159 *1:175 10
312 *1:160 *1:161 10
313 *1:160 *1:176 10
314 *1:161 *1:162 10
315 *1:161 *1:177 10
316 *1:162 *1:163 10
317 *1:162 *1:178 10
318 *1:163 *1:164 10
319 *1:163 *1:179 10
320 *1:164 *1:165 10
321 *1:164 *1:180 10
322 *1:165 *1:166 10
323 *1:165 *1:181 10
324 *1:166 *1:167 10
325 *1:166 *1:182 10
326 *1:167 *1:168 10
327 *1:167 *1:183 10
328 *1:168 *1:169 10
329 *1:168 *1:184 10
330 *1:169 *1:170 10
331 *1:169 *1:185 10
332 *1:170 *1:171 10
333 *1:170 *1:186 10
334 *1:171 *1:172 10
335 *1:171 *1:187 10
336 *1:172 *1:173 10
337 *1:172 *1:188 10
338 *1:173 *1:174 10
339 *1:173 *1:189 10
340 *1:174 *1:175 10
341 *1:174 *1:190 10
342 *1:175 *1:191 10
343 *1:176 *1:177 10
344 *1:176 *1:192 10
345 *1:177 *1:178 10
346 *1:177 *1:193 10
347 *1:178 *1:179 10
348 *1:178 *1:194 10
349 *1:179 *1:180 10
350 *1:179 *1:195 10
351 *1:180 *1:181 10
352 *1:180 *1:196 10
353 *1:181 *1:182 10
354 *1:181 *1:197 10
355 *1:182 *1:183 10
356 *1:182 *1:198 10
357 *1:183 *1:184 10
358 *1:183 *1:199 10
359 *1:184 *1:185 10
360 *1:184 *1:200 10
361 *1:185 *1:186 10
362 *1:185 *1:201 10
363 *1:186 *1:187 10
364 *1:186 *1:202 10
365 *1:187 *1:188 10
366 *1:187 *1:203 10
367 *1:188 *1:189 10
368 *1:188 *1:204 10
369 *1:189 *1:190 10
370 *1:189 *1:205 10
371 *1:190 *1:191 10
372 *1:190 *1:206 10
373 *1:191 *1:207 10
374 *1:192 *1:193 10
375 *1:192 *1:208 10
376 *1:193 *1:194 10
377 *1:193 *1:209 10
378 *1:194 *1:195 10
379 *1:194 *1:210 10
380 *1:195 *1:196 10
381 *1:195 *1:211 10
382 *1:196 *1:197 10
383 *1:196 *1:212 10
384 *1:197 *1:198 10
385 *1:197 *1:213 10
386 *1:198 *1:199 10
387 *1:198 *1:214 10
388 *1:199 *1:200 10
389 *1:199 *1:215 10
390 *1:200 *1:201 10
391 *1:200 *1:216 10
392 *1:201 *1:202 10
393 *1:201 *1:217 10
394 *1:202 *1:203 10
395 *1:202 *1:218 10
396 *1:203 *1:204 10
397 *1:203 *1:219 10
398 *1:204 *1:205 10
399 *1:204 *1:220 10
400 *1:205 *1:206 10
401 *1:205 *1:221 10
402 *1:206 *1:207 10
403 *1:206 *1:222 10
404 *1:207 *1:223 10
405 *1:208 *1:209 10
406 *1:208 *1:224 10
407 *1:209 *1:210 10
408 *1:209 *1:225 10
409 *1:210 *1:211 10
410 *1:210 *1:226 10
411 *1:211 *1:212 10
412 *1:211 *1:227 10
413 *1:212 *1:213 10
414 *1:212 *1:228 10
415 *1:213 *1:214 10
416 *1:213 *1:229 10
417 *1:214 *1:215 10
418 *1:214 *1:230 10
419 *1:215 *1:216 10
420 *1:215 *1:231 10
421 *1:216 *1:217 10
422 *1:216 *1:232 10
423 *1:217 *1:218 10
424 *1:217 *1:233 10
425 *1:218 *1:219 10
426 *1:218 *1:234 10
427 *1:219 *1:220 10
428 *1:219 *1:235 10
429 *1:220 *1:221 10
430 *1:220 *1:236 10
431 *1:221 *1:222 10
432 *1:221 *1:237 10
433 *1:222 *1:223 10
434 *1:222 *1:238 10
435 *1:223 *1:239 10
436 *1:224 *1:225 10
437 *1:224 *1:240 10
438 *1:225 *1:226 10
439 *1:225 *1:241 10
440 *1:226 *1:227 10
441 *1:226 *1:242 10
442 *1:227 *1:228 10
443 *1:227 *1:243 10
444 *1:228 *1:229 10
445 *1:228 *1:244 10
446 *1:229 *1:230 10
447 *1:229 *5:A 10
448 *1:230 *1:231 10
449 *1:230 *1:245 10
450 *1:231 *1:232 10
451 *1:231 *1:246 10
452 *1:232 *1:233 10
453 *1:232 *1:247 10
454 *1:233 *1:234 10
455 *1:233 *1:248 10
456 *1:234 *1:235 10
457 *1:234 *1:249 10
458 *1:235 *1:236 10
459 *1:235 *1:250 10
460 *1:236 *1:237 10
461 *1:236 *1:251 10
462 *1:237 *1:238 10
463 *1:237 *1:252 10
464 *1:238 *1:239 10
465 *1:238 *1:253 10
466 *1:239 *3:A 10
467 *1:240 *1:241 10
468 *1:241 *1:242 10
469 *1:242 *1:243 10
470 *1:243 *1:244 10
471 *1:244 *5:A 10
472 *5:A *1:245 10
473 *1:245 *1:246 10
474 *1:246 *1:247 10
475 *1:247 *1:248 10
476 *1:248 *1:249 10
477 *1:249 *1:250 10
478 *1:250 *1:251 10
479 *1:251 *1:252 10
480 *1:252 *1:253 10
481 *1:253 *3:A 10
*END
