# sheet

From {{run}}.

{{rows}}

{{cpu}}
