{%- for i in range(count | default(1)) %}
let offset = (lo[{{ i }}] + hi[{{ i }}]) / 2 * 1000
let found = bracket[{{ i }}]
if found = 2
  echo "offset[{{ i }}] = $&offset"
else
  echo "offset[{{ i }}] not bracketed"
end
{%- endfor %}
